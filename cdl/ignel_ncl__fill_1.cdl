* ignel_ncl__fill_1: written by python -m ignel views cdl from cells/ignel_ncl__fill_1.spice; do not edit
.SUBCKT ignel_ncl__fill_1 VPWR VGND
*.PININFO VPWR:P VGND:G
.ENDS ignel_ncl__fill_1
