* ignel_ncl__inv_4: written by python -m ignel views cdl from cells/ignel_ncl__inv_4.spice; do not edit
.SUBCKT ignel_ncl__inv_4 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:P VGND:G
MXP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
MXP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 m=1
MXN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1
.ENDS ignel_ncl__inv_4
