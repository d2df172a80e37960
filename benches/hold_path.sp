* TH22 hold1 path alone: XN3 (gate A) over XN5 (gate Y), gates at vdd, 1 uA pushed into Z
* Run by benches/hold_path.py in a folder holding header.spice, a corner's header from a signoff run
* (models, .temp, .param vdd). w_um must equal XN3's and XN5's width in cells/ignel_ncl__th22_1.spice.
* z_mv: Z under 1 uA (the bench's Z shift in window th22_a_data_push, less the rest of the leaf); n2_mv: between them.
.include "header.spice"
.param w_um = 0.63
vg g 0 {vdd}
xn3 z g n2 0 sky130_fd_pr__nfet_01v8 w={w_um} l=0.15
xn5 n2 g 0 0 sky130_fd_pr__nfet_01v8 w={w_um} l=0.15
i1 0 z 1u
.control
op
let z_mv = v(z) * 1000
let n2_mv = v(n2) * 1000
print z_mv n2_mv
quit
.endc
.end
