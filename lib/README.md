# lib: Liberty of the Ignel leaves

| file | corner | models (sky130A, libs.tech/combined) | supply | temperature |
|---|---|---|---|---|
| `ignel_ncl__tt.lib` | tt | section `tt` | 1.80 V | 25 C |
| `ignel_ncl__ss.lib` | ss | section `ss` | 1.60 V | 100 C |

Both are made by `make -j8 lib` (per leaf and corner `python -m ignel char CELL --corner C --run RUN` for
each run, `python -m ignel char CELL --corner C` for the fragment `build/lib/CELL.C.lib`; per fill leaf
`python -m ignel views liberty FILL --corner C`; then `python -m ignel views liberty --merge --corner C`, which
puts `ignel.char`'s library head over the nine leaves' fragments and the fill leaves'), and copied here; do not edit.

Each file holds the nine leaves, then the fill leaves `ignel_ncl__fill_1`, `_2`, `_4`: a fill leaf's cell has
its area (from its built LEF's SIZE, as a leaf's) and its pg_pins VPWR (primary_power) and VGND (primary_ground);
no signal pin, no function, no timing, no leakage figure (it has no device; the library's
`default_cell_leakage_power` is 0). The fill groups do not depend on the corner.

| fill leaf | area um2 | (columns x 0.46 um x 4.08 um) |
|---|---|---|
| ignel_ncl__fill_1 | 1.8768 | 1 x 0.46 x 4.08 |
| ignel_ncl__fill_2 | 3.7536 | 2 x 0.46 x 4.08 |
| ignel_ncl__fill_4 | 7.5072 | 4 x 0.46 x 4.08 |

## How the figures are made

| item | value |
|---|---|
| netlist | `build/extracted/CELL.spice`, written by `signoff extract signoff/leaves.toml CELL` (the one signoff simulates) |
| runs | one ngspice process per leaf, corner and arc (46 arcs) plus one for the leakage states: 110 processes; each steps side state x slew x load in one session (`alter` on the sources and the load, `tran`, `meas`), one thread (`set num_threads=1` in its `.spiceinit`) |
| grid | input slew 0.01, 0.03, 0.06, 0.1, 0.25, 0.6, 1.5 ns (20-80%) x load 0.5, 2, 5, 12, 25, 50 fF; inv_4 four times those loads; 7 x 6 |
| input edge | straight ramp, full swing = slew / 0.6 (no `driver_waveform`: the default ramp) |
| thresholds | delay 50% in to 50% out; slew 20-80%, `slew_derate_from_library : 1` |
| lead-up | the shortest run of single-pin moves from a vector that forces Y to the state before the edge; lead-up edges 50 ps, 3 ns + 150 ns/pF (per finger) apart |
| side states | a set arc (Y rises) holds every side state in which its pin completes the weighted threshold; a reset arc (Y falls) those in which its pin is the last to return to 0. Each timing group's `when` is exactly that set, and each table entry is the slowest of those states at that point |
| hysteresis | `statetable ("A B ...", "IQ")` (H at the threshold, L when all inputs are 0, N otherwise), pin Y `internal_node` and `state_function : "IQ"`; TH22N: row `- - H : - : L`, RST to Y falling as `timing_type : clear`, RST to Y rising (A&B) combinational |
| energy | `internal_power` per timing group: what VPWR delivers from the edge's start to the end of the run, less standing current, less C V^2 of the load when Y rises (so rise plus fall excludes the load's C V^2) |
| capacitance | charge over swing the pin's source delivers on its own edges (0.01 ns, 0.5 fF), mean over its arcs and side states |
| leakage | VPWR power at the operating point of every resting state (inputs, and Y where the inputs leave it free, set by `.nodeset`); `cell_leakage_power` is their mean |
| checked in the run | every measure present and finite; Y within 2% of its rail at the end of each point; each held leakage state keeps its Y within 10% of the supply |

Verilog `specify` delays: `python -m ignel char CELL --specify lib/ignel_ncl__tt.lib` prints the block (each
pin's rise and fall at 0.03 ns, 2 fF, 8 fF for inv_4, slowest side state), for the Verilog view.

## Figures (from the three files; slew 0.03 ns, load 2 fF, 8 fF for inv_4; slowest side state)

| leaf | area um2 | input capacitance fF, tt | Y rise from A ns, tt / ss / ff | Y fall from A ns, tt / ss / ff | Y rise slew ns, tt / ss / ff | leakage nW (mean), tt / ss / ff |
|---|---|---|---|---|---|---|
| ignel_ncl__inv_1 | 5.63 | A 1.90 | 0.044 / 0.057 / 0.036 | 0.032 / 0.047 / 0.023 | 0.040 / 0.055 / 0.032 | 0.096 / 0.685 / 0.020 |
| ignel_ncl__th12_1 | 9.38 | A 2.01, B 2.14 | 0.077 / 0.114 / 0.056 | 0.132 / 0.201 / 0.094 | 0.042 / 0.058 / 0.032 | 0.128 / 0.970 / 0.031 |
| ignel_ncl__th22_1 | 18.77 | A 4.31, B 4.21 | 0.171 / 0.276 / 0.119 | 0.228 / 0.358 / 0.157 | 0.082 / 0.122 / 0.061 | 0.196 / 1.461 / 0.056 |
| ignel_ncl__th23_1 | 26.28 | A 4.59, B 6.25, C 6.20 | 0.198 / 0.325 / 0.136 | 0.346 / 0.561 / 0.234 | 0.091 / 0.136 / 0.067 | 0.161 / 1.182 / 0.060 |
| ignel_ncl__th34w2_1 | 31.91 | A 4.75, B 7.10, C 6.87, D 6.20 | 0.223 / 0.365 / 0.153 | 0.443 / 0.729 / 0.297 | 0.105 / 0.157 / 0.077 | 0.154 / 1.094 / 0.065 |
| ignel_ncl__th33_1 | 18.77 | A 3.87, B 4.19, C 4.06 | 0.213 / 0.355 / 0.144 | 0.310 / 0.500 / 0.210 | 0.094 / 0.144 / 0.068 | 0.194 / 1.407 / 0.064 |
| ignel_ncl__th44_1 | 26.28 | A 3.81, B 4.43, C 4.50, D 4.39 | 0.295 / 0.503 / 0.196 | 0.434 / 0.714 / 0.288 | 0.116 / 0.197 / 0.080 | 0.196 / 1.365 / 0.073 |
| ignel_ncl__th22n_1 | 26.28 | A 4.87, B 4.35, RST 2.11 | 0.234 / 0.394 / 0.157 | 0.263 / 0.414 / 0.182 | 0.102 / 0.156 / 0.075 | 0.334 / 2.389 / 0.085 |
| ignel_ncl__inv_4 | 11.26 | A 7.21 | 0.041 / 0.053 / 0.034 | 0.030 / 0.044 / 0.022 | 0.036 / 0.048 / 0.028 | 0.382 / 2.733 / 0.081 |

Delays and input capacitances are those of each leaf's datasheet (`python -m ignel views datasheet CELL`,
which reads them with `ignel.char.delays` and `pin_caps`); the rise slew is the `rise_transition` entry of
pin A's slowest timing group at that point, the leakage each cell's `cell_leakage_power`. At ff, delays and
slews in this table are 1.21 to 1.51 times shorter than at tt, and leakage at -40 C is 0.21 to 0.42 of tt's.

The side states spread a set delay widely: in signoff's arcs check, TH34w2's B to Y rise at ss, 0.06 ns,
2 fF runs from 359 to 568 ps over its two side states; the table holds 567 ps.

## Cross-check: one figure of each kind against a second simulation or a hand calculation

tt, 1.8 V, 25 C. Liberty figures read from `ignel_ncl__tt.lib` at the stated point. The second
simulation is the deck below, apart from `ignel.char` (its own sources, loads and measures), run as
`SPICE_USERINIT_DIR=build/char/tt/ignel_ncl__inv_1/spiceinit ngspice -b build/xcheck.sp` after `make lib`.

| figure | point | Liberty | second figure | how | apart |
|---|---|---|---|---|---|
| delay, TH22 A to Y rise (B = 1) | 0.1 ns, 12 fF | 0.2865 ns | 0.2875 ns | deck: `rise_delay_ns` | -0.4% |
| delay, TH22 A to Y fall (B = 0) | 0.1 ns, 12 fF | 0.3295 ns | 0.3267 ns | deck: `fall_delay_ns` | +0.9% |
| slew, TH22 Y rise from A | 0.1 ns, 12 fF | 0.2025 ns | 0.2041 ns | deck: `rise_slew_ns` | -0.8% |
| pin capacitance, INV A | 0.01 ns, 0.5 fF | 1.90 fF | 1.72 fF (A = 0), 1.55 fF (A = 1) | deck: AC at 1 MHz, `cin_a0_ff`, `cin_a1_ff` (no Miller charge at rest) | +11%, +23% |
| pin capacitance, INV A | | 1.90 fF | 1.80 fF | hand: gate (0.42 + 0.63) x 0.15 um2 x 8.3 fF/um2 (tox 4.15 nm) = 1.31 fF, plus 0.49 fF of extracted wiring on A | +6% |
| leakage, INV when A | | 0.1879 nW | 187.9 pW | deck: operating point, `leak_a1_pw` (the same method in a separate deck) | 0.0% |
| energy, INV rise + fall from A | 0.01 ns, 0.5 fF | 4.855 fJ (5.528 - 0.673) | 5.051 fJ | deck: VPWR over a whole 20 ns period, less C V^2, `cycle_energy_fj` | -3.9% |

A factor of 2 or a swapped edge (TH22's rise and fall from A differ by 15%, INV's rise and fall
energies by sign) would stand out in each row. INV's `fall_power` is negative: as A rises, the
pfet's gate-source overlap drives charge back into VPWR.

```
* lib cross-check: TH22 delay and slew, INV pin capacitance (AC), leakage, energy over a whole period; tt, 1.8 V, 25 C
* ($PDK_ROOT is /opt/pdk here)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/ignel_ncl__th22_1.spice
.include build/extracted/ignel_ncl__inv_1.spice
.temp 25
* TH22: B rises at 1 ns, A rises at 5 ns (slew 100 ps 20-80%, full ramp 166.7 ps), B falls at 9 ns, A at 12 ns; load 12 fF
xg a b y vdd 0 ignel_ncl__th22_1
vb b 0 pwl(0 0 1n 0 1.0833n 1.8 9n 1.8 9.0833n 0)
va a 0 pwl(0 0 5n 0 5.16667n 1.8 12n 1.8 12.16667n 0)
cy y 0 12f
* INV for energy: a 20 ns period of 10 ps slews (full ramp 16.67 ps), load 0.5 fF
xi ai yi vddi 0 ignel_ncl__inv_1
vai ai 0 pwl(0 0 20n 0 20.01667n 1.8 30n 1.8 30.01667n 0 40n 0)
cyi yi 0 0.5f
vdd vdd 0 1.8
vddi vddi 0 1.8
* INV for capacitance (AC, at A = 0 and A = 1) and leakage (operating point at A = 1)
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
let leak_a1_pw = -1.8 * i(vddc1) * 1e12
print leak_a1_pw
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
.endc
.end
```

## Sign-off and cost

`signoff run signoff/leaves.toml` (in `make -j8 test`) with these files as the corners' `lib`: arcs 471
of 471 items (delay and slew of every arc at one grid point and at the sharpest bends, at tt, ss and ff;
pin capacitance, leakage, energy) all within bounds, the largest gap of a delay or slew to the slowest
side state in ngspice 0.65% at tt (TH23 A to Y fall slew: 154.8 ps against 153.8 ps), 1.08% at ss (TH34w2
C to Y fall slew: 301.4 ps against 304.7 ps), 0.75% at ff (TH34w2 A to Y fall slew, 0.1 ns, 25 fF: 268.5 ps
against 266.5 ps); logic 55 of 55 (18 a corner); liberty 183 of 183: OpenSTA and Yosys read the three
files with no complaint; its `specify` items need the Verilog view's specify block (above).

`make -j8 lib` with every run to make (after a change to `ignel/char.py`): 5 min 34 s on 8 cores, 25
CPU-minutes (165 ngspice processes, 2,500 points a corner), with other jobs on the machine (load average
6 to 14); the ff runs alone, `make -j8 build/lib/ignel_ncl__ff.lib` (55 processes): 1 min 47 s, 9.5
CPU-minutes. A change to one leaf remakes its runs, its three fragments and the three merged files
(design review, finding R11). Each run depends on `build/corner/CORNER.txt`, which `python -m ignel char
--corner C --stamp` rewrites only when the corner's process, vdd or temp change, so an edit elsewhere in
`signoff/leaves.toml` remakes no run.
