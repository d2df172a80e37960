* ignel_ncl__th12_1: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* threshold 1, weights {'A': 1, 'B': 1}; set = A | B; no hysteresis (OR)
.subckt ignel_ncl__th12_1 A B Y VPWR VGND
XN1 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 Z B VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 Z A p1 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN3 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
