* ignel_ncl__th12_1: written by python -m ignel views cdl from cells/ignel_ncl__th12_1.spice; do not edit
.SUBCKT ignel_ncl__th12_1 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:P VGND:G
MXN1 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN2 Z B VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP1 Z A p1 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP2 p1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP3 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN3 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__th12_1
