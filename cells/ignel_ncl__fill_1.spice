* ignel_ncl__fill_1: written by ignel.threshold (python -m ignel threshold --all); do not edit
* fill leaf of 1 column(s): rails, n-well and plugs, no device
.subckt ignel_ncl__fill_1 VPWR VGND
.ends
