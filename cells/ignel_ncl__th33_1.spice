* ignel_ncl__th33_1: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* threshold 3, weights {'A': 1, 'B': 1, 'C': 1}; set = A&B&C; hysteresis: set, reset, hold0, hold1
.subckt ignel_ncl__th33_1 A B C Y VPWR VGND
XN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 n1 B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3 n2 C VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN4 Z A n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN5 Z B n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN6 Z C n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN7 n3 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p4 B p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p5 C VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 Z A p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 Z B p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP6 Z C p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP7 p6 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP8 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN8 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
