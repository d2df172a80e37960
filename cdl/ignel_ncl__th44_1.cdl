* ignel_ncl__th44_1: written by python -m ignel views cdl from cells/ignel_ncl__th44_1.spice; do not edit
.SUBCKT ignel_ncl__th44_1 A B C D Y VPWR VGND
*.PININFO A:I B:I C:I D:I Y:O VPWR:P VGND:G
MXN1 Z A n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN2 n1 B n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN3 n2 C n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN4 n3 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN5 Z A n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN6 Z B n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN7 Z C n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN8 Z D n4 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXN9 n4 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP1 Z A p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP2 p5 B p6 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP3 p6 C p7 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP4 p7 D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP5 Z A p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP6 Z B p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP7 Z C p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP8 Z D p8 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP9 p8 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXP10 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN10 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__th44_1
