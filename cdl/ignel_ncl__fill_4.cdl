* ignel_ncl__fill_4: written by python -m ignel views cdl from cells/ignel_ncl__fill_4.spice; do not edit
.SUBCKT ignel_ncl__fill_4 VPWR VGND
*.PININFO VPWR:P VGND:G
.ENDS ignel_ncl__fill_4
