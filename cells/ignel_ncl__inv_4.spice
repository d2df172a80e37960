* ignel_ncl__inv_4: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* inverter: Y = !A, 4 finger(s) of each kind in parallel
.subckt ignel_ncl__inv_4 A Y VPWR VGND
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
