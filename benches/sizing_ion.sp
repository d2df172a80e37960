* Sizing study, hand calculation: on-currents and capacitances of today's devices at tt (benches/sizing.py hand)
* Run from $PDK_ROOT (the .lib path is the kit's, relative to it), one thread (.spiceinit of ignel.char).
* i_n1_ua: one nfet 0.42 um, gate and drain at vdd; i_n2_ua: two in series (TH23's set path);
* i_p1_ua: one pfet 0.63 um, gate at 0, drain at 0 (the output inverter pulling Y up).
* cgg_*_ff: gate capacitance at vgs = vds = vdd/2; cdd_*_ff: drain junction (capbd) at the same bias,
* with the drain area and perimeter of the output inverter's drains as extracted (0.28 um of diffusion).
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
vhi hi 0 1.8
vmid mid 0 0.9
vdn1 dn1 0 1.8
xn1 dn1 hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdn2 dn2 0 1.8
xn2a dn2 hi m2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2b m2 hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdp1 dp1 0 0
xp1 dp1 0 hi hi sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
xcn mid mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xcp mid mid hi hi sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
.control
op
let i_n1_ua = -i(vdn1) * 1e6
let i_n2_ua = -i(vdn2) * 1e6
let i_p1_ua = i(vdp1) * 1e6
let cgg_n_ff = @m.xcn.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let cgg_p_ff = @m.xcp.msky130_fd_pr__pfet_01v8[cgg] * 1e15
let cdd_n_ff = @m.xcn.msky130_fd_pr__nfet_01v8[capbd] * 1e15
let cdd_p_ff = @m.xcp.msky130_fd_pr__pfet_01v8[capbd] * 1e15
print i_n1_ua i_n2_ua i_p1_ua cgg_n_ff cgg_p_ff cdd_n_ff cdd_p_ff
quit
.endc
.end
