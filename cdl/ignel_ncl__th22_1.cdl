* ignel_ncl__th22_1: written by python -m ignel views cdl from cells/ignel_ncl__th22_1.spice; do not edit
.SUBCKT ignel_ncl__th22_1 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:P VGND:G
MXN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN2 n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN3 Z A n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN4 Z B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN5 n2 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP1 Z A p3 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP2 p3 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP3 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP4 Z B p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP5 p4 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP6 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN6 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__th22_1
