* ignel_ncl__th44_1: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* threshold 4, weights {'A': 1, 'B': 1, 'C': 1, 'D': 1}; set = A&B&C&D; hysteresis: set, reset, hold0, hold1
.subckt ignel_ncl__th44_1 A B C D Y VPWR VGND
XN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 n1 B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3 n2 C n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN4 n3 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN5 Z A n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN6 Z B n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN7 Z C n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN8 Z D n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN9 n4 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 Z A p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p5 B p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p6 C p7 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 p7 D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 Z A p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP6 Z B p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP7 Z C p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP8 Z D p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP9 p8 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP10 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN10 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
