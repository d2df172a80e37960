* lib cross-check, tt 1.8 V 25 C: TH22 delay and slew from A, INV pin capacitance (AC), leakage, energy over a whole period
* Run from the project's root by benches/lib_xcheck.py (one thread: ignel.char's .spiceinit); the models from $PDK_ROOT.
* Its own sources, loads and measures, apart from ignel.char; compared with lib/ignel_ncl__tt.lib at the same points.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/ignel_ncl__th22_1.spice
.include build/extracted/ignel_ncl__inv_1.spice
.temp 25
* TH22: B rises at 1 ns (slew 50 ps, full ramp 83.3 ps), A rises at 5 ns (slew 100 ps 20-80%, full ramp 166.7 ps),
* B falls at 9 ns, A at 12 ns; load 12 fF
xg a b y vdd 0 ignel_ncl__th22_1
vb b 0 pwl(0 0 1n 0 1.08333n 1.8 9n 1.8 9.08333n 0)
va a 0 pwl(0 0 5n 0 5.16667n 1.8 12n 1.8 12.16667n 0)
cy y 0 12f
vdd vdd 0 1.8
* INV for energy: A rises at 20 ns and falls at 30 ns (slew 10 ps, full ramp 16.67 ps), load 0.5 fF
xi ai yi vddi 0 ignel_ncl__inv_1
vai ai 0 pwl(0 0 20n 0 20.01667n 1.8 30n 1.8 30.01667n 0 40n 0)
cyi yi 0 0.5f
vddi vddi 0 1.8
* INV for capacitance (AC at 1 MHz, A = 0 and A = 1) and leakage (operating point, A = 0 and A = 1); load 0.5 fF
xc0 ac0 yc0 vddc0 0 ignel_ncl__inv_1
vac0 ac0 0 dc 0 ac 1
vddc0 vddc0 0 1.8
cyc0 yc0 0 0.5f
xc1 ac1 yc1 vddc1 0 ignel_ncl__inv_1
vac1 ac1 0 dc 1.8 ac 1
vddc1 vddc1 0 1.8
cyc1 yc1 0 0.5f
.control
op
let leak_a0_pw = -1.8 * i(vddc0) * 1e12
let leak_a1_pw = -1.8 * i(vddc1) * 1e12
print leak_a0_pw leak_a1_pw
ac lin 1 1meg 1meg
let cin_a0_ff = -imag(i(vac0)) / (2 * pi * 1e6) * 1e15
let cin_a1_ff = -imag(i(vac1)) / (2 * pi * 1e6) * 1e15
print cin_a0_ff cin_a1_ff
tran 1p 45n 0 0.05n
meas tran rise_s trig v(a) val=0.9 rise=1 td=4.9n targ v(y) val=0.9 rise=1 td=4.9n
meas tran rslew_s trig v(y) val=0.36 rise=1 td=4.9n targ v(y) val=1.44 rise=1 td=4.9n
meas tran fall_s trig v(a) val=0.9 fall=1 td=11.9n targ v(y) val=0.9 fall=1 td=11.9n
meas tran qcycle_c integ i(vddi) from=19.5n to=39.5n
let rise_delay_ns = rise_s * 1e9
let rise_slew_ns = rslew_s * 1e9
let fall_delay_ns = fall_s * 1e9
let cycle_energy_fj = (-1.8 * qcycle_c - 0.5e-15 * 1.8 * 1.8) * 1e15
print rise_delay_ns rise_slew_ns fall_delay_ns cycle_energy_fj
quit
.endc
.end
