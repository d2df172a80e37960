* ignel_ncl__fill_4: written by ignel.threshold (python -m ignel threshold --all); do not edit
* fill leaf of 4 column(s): rails, n-well and plugs, no device
.subckt ignel_ncl__fill_4 VPWR VGND
.ends
