* ignel_ncl__th22_1: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* threshold 2, weights {'A': 1, 'B': 1}; set = A&B; hysteresis: set, reset, hold0, hold1
.subckt ignel_ncl__th22_1 A B Y VPWR VGND
XN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3 Z A n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN4 Z B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN5 n2 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 Z A p3 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p3 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 Z B p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 p4 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP6 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN6 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
