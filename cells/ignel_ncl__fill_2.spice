* ignel_ncl__fill_2: written by ignel.threshold (python -m ignel threshold --all); do not edit
* fill leaf of 2 column(s): rails, n-well and plugs, no device
.subckt ignel_ncl__fill_2 VPWR VGND
.ends
