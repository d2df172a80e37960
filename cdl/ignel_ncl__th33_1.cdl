* ignel_ncl__th33_1: written by python -m ignel views cdl from cells/ignel_ncl__th33_1.spice; do not edit
.SUBCKT ignel_ncl__th33_1 A B C Y VPWR VGND
*.PININFO A:I B:I C:I Y:O VPWR:P VGND:G
MXN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN2 n1 B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN3 n2 C VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN4 Z A n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN5 Z B n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN6 Z C n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN7 n3 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP1 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP2 p4 B p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP3 p5 C VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP4 Z A p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP5 Z B p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP6 Z C p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP7 p6 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP8 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN8 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__th33_1
