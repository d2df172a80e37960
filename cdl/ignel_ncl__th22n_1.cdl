* ignel_ncl__th22n_1: written by python -m ignel views cdl from cells/ignel_ncl__th22n_1.spice; do not edit
.SUBCKT ignel_ncl__th22n_1 A B RST Y VPWR VGND
*.PININFO A:I B:I RST:I Y:O VPWR:P VGND:G
MXP1 RB RST VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN1 RB RST VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN2 Z A n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN3 n2 B n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN4 Z A n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN5 Z B n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN6 n3 Y n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN7 n1 RB VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP2 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP3 p4 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP4 Z A p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP5 Z B p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP6 p5 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP7 Z RB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP8 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN8 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__th22n_1
