# lib: Liberty of the Ignel leaves

| file | corner | models (sky130A, libs.tech/combined) | supply | temperature | from |
|---|---|---|---|---|---|
| `ignel_ncl__tt.lib` | tt | section `tt` | 1.80 V | 25 C | the locked limits |
| `ignel_ncl__ss.lib` | ss | section `ss` | 1.60 V | 100 C | the locked limits |
| `ignel_ncl__ff.lib` | ff | section `ff` | 1.95 V | -40 C | the project's addition, `[[corner]]` ff of `signoff/leaves.toml` (Ignel: architecture, section 5) |

Corners as `ignel.char` reads them: `python -m ignel char --help` (its `--corner` line), and each file's
head. All three are made by `make -j8 lib` (per leaf and corner `python -m ignel char CELL --corner C --run RUN`
for each run, `python -m ignel char CELL --corner C` for the fragment `build/lib/CELL.C.lib`; per fill leaf
`python -m ignel views liberty FILL --corner C`; then `python -m ignel views liberty --merge --corner C`, which
puts `ignel.char`'s library head over the nine leaves' fragments and the fill leaves'), and copied here; do not edit.

Each file holds the nine leaves, then the fill leaves `ignel_ncl__fill_1`, `_2`, `_4`: a fill leaf's cell has
its area (from its built LEF's SIZE, as a leaf's) and its pg_pins VPWR (primary_power) and VGND (primary_ground);
no signal pin, no function, no timing, no leakage figure (it has no device; the library's
`default_cell_leakage_power` is 0). The fill groups do not depend on the corner.

| fill leaf | area um2 | LEF SIZE (columns x 0.46 um by 3.40 um) |
|---|---|---|
| ignel_ncl__fill_1 | 1.5640 | 0.460 BY 3.400 |
| ignel_ncl__fill_2 | 3.1280 | 0.920 BY 3.400 |
| ignel_ncl__fill_4 | 6.2560 | 1.840 BY 3.400 |

Areas: the `area` lines of the three files (`grep -A3 'cell (ignel_ncl__fill' lib/ignel_ncl__tt.lib`); SIZE:
`lef/ignel_ncl__fill_*.lef`. `signoff run signoff/leaves.toml` in `make -j8 test` prints the same areas
(`fill_1.area_um2=1.564`, `fill_2` 3.128, `fill_4` 6.256).

## How the figures are made

| item | value |
|---|---|
| netlist | `build/extracted/CELL.spice`, written by `signoff extract signoff/leaves.toml CELL` (the one signoff simulates) |
| runs | one ngspice process per leaf, corner and run: `python -m ignel char --list` prints 55 runs a corner, 46 arcs and one leakage run per leaf (9), so 165 processes over tt, ss and ff; each steps side state x slew x load in one session (`alter` on the sources and the load, `tran`, `meas`), one thread (`set num_threads=1` in its `.spiceinit`) |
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

## Figures

`reports/leaves.md`, section "Liberty figures at one point" (`python -m ignel views table --out .`, in
`make reports`; its test compares the committed report with a fresh run): per leaf its area, each input
pin's capacitance at tt, Y rise and Y fall from A, Y's rise slew from A (`rise_transition`) and
`cell_leakage_power`, at tt, ss and ff, all at 0.03 ns input slew and 2 fF load (8 fF for inv_4), the
slowest of A's timing groups. The readers are `ignel.char`'s `delays`, `slews`, `pin_caps` and
`leakage_nw`; the leaf datasheets (`python -m ignel views datasheet CELL`) give every pin's delays and
energies at the same point.

## Cross-check: one figure of each kind against a second simulation or a hand calculation

Run: `python3 benches/lib_xcheck.py` (after `make lib`; `$PDK_ROOT` set). It runs `benches/lib_xcheck.sp`,
a plain ngspice deck apart from `ignel.char` (its own sources, loads and measures), on
`build/extracted/ignel_ncl__th22_1.spice` and `ignel_ncl__inv_1.spice` with the kit's `tt` models, 1.8 V,
25 C, in one ngspice process (one thread); reads `lib/ignel_ncl__tt.lib` at the same points with
`ignel.char`'s readers; and prints each figure as `name = value` with the percentage apart (Liberty less
the second figure, over the second figure). Every figure below is a line of that run's output, named in
the last column.

| figure | point | Liberty | second figure | how | apart | printed as |
|---|---|---|---|---|---|---|
| delay, TH22 A to Y rise (B = 1) | 0.1 ns, 12 fF | 0.26061 ns | 0.26022 ns | deck: `rise_delay_ns` | +0.15% | `th22_a_y_rise_delay_*` |
| delay, TH22 A to Y fall (B = 0) | 0.1 ns, 12 fF | 0.305 ns | 0.3016 ns | deck: `fall_delay_ns` | +1.13% | `th22_a_y_fall_delay_*` |
| slew, TH22 Y rise from A | 0.1 ns, 12 fF | 0.19945 ns | 0.20175 ns | deck: `rise_slew_ns` (20-80%) | -1.14% | `th22_a_y_rise_slew_*` |
| pin capacitance, INV A | 0.01 ns, 0.5 fF | 2.1372 fF | 1.8154 fF (A = 0) | deck: AC at 1 MHz, `cin_a0_ff` (no Miller charge at rest) | +17.73% | `inv_a_cap_ac_a0_*` |
| pin capacitance, INV A | 0.01 ns, 0.5 fF | 2.1372 fF | 1.7766 fF (A = 1) | deck: AC at 1 MHz, `cin_a1_ff` | +20.29% | `inv_a_cap_ac_a1_*` |
| pin capacitance, INV A | | 2.1372 fF | 1.9639 fF | hand: gate 1.5704 fF plus 0.39347 fF of extracted wiring on A (below) | +8.82% | `inv_a_cap_gate_wiring_*`, `inv_a_hand_*` |
| leakage, INV when A | | 0.19779 nW | 0.19779 nW | deck: operating point, `leak_a1_pw` (the same method in a separate deck) | +0.00% | `inv_leak_when_a_*` |
| leakage, INV mean (`cell_leakage_power`) | | 0.10061 nW | 0.10061 nW | deck: mean of `leak_a0_pw` and `leak_a1_pw` | +0.00% | `inv_leak_mean_*` |
| energy, INV rise + fall from A | 0.01 ns, 0.5 fF | 5.3959 fJ (6.1047 - 0.70878) | 5.6414 fJ | deck: VPWR over a whole 20 ns period, less C V^2, `cycle_energy_fj` | -4.35% | `inv_a_energy_rise_plus_fall_*`, `inv_a_energy_rise_liberty_fj`, `inv_a_energy_fall_liberty_fj` |

Hand calculation of INV's pin capacitance (same run, lines `inv_a_hand_*`): the gate area of the two
devices on A in the extracted netlist, nfet 0.63 x 0.15 = 0.0945 um2 and pfet 0.64 x 0.15 = 0.096 um2,
times epsrox x eps0 / toxe, with toxe and epsrox read from every bin of `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` in the kit's `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`
(nfet toxe 4.148 nm, 8.3248 fF/um2; pfet toxe 4.23 nm, 8.1634 fF/um2; epsrox 3.9): 1.5704 fF; plus the
extracted capacitors on A (to VGND, VPWR and Y, each counted once), 0.39347 fF: 1.9639 fF.

A factor of 2 or a swapped edge would stand out in each row: TH22's rise and fall delays from A (0.26061
and 0.305 ns in the Liberty) are each within 1.13% of the deck's figure for the same edge, and INV's
rise and fall energies differ in sign (6.1047 and -0.70878 fJ). INV's `fall_power` is negative: as A
rises, the pfet's gate-source overlap drives charge back into VPWR. The Liberty's capacitance counts the
charge of a switching edge, in which Y moves the other way across the gate-drain overlap and the A-Y
wiring (Miller charge); the AC figures and the hand calculation leave that charge out, and all three lie
below it. The runner sets no bound; it fails (exit 1, naming what) on a missing netlist, library, model
file or measure. `tests/test_lib_xcheck.py` runs it and compares this table with its output.

## Sign-off and cost

`signoff run signoff/leaves.toml` in `make -j8 test` (`build/test/leaves.signoff.txt`), with these files as
the corners' `lib`: arcs 471 of 471 items passed, liberty 183 of 183, logic 55 of 55; SIGNOFF PASS. That
output prints item counts and seconds only: the largest gap of a Liberty delay or slew to signoff's own
ngspice run is not in it, so it is not re-measured here for the 10-track leaves. The `specify` items of
the liberty check need the Verilog view's specify block (above).

Cost: `make -j8 lib` with every run to make is 165 ngspice processes (above): 3 min 22 s on 8 cores, 26.6
CPU-minutes (build/char, build/lib and build/corner removed from a built clone of commit 1b7705a, timed by
`/usr/bin/time`, the machine otherwise idle). A change to one leaf
remakes its runs, its three fragments and the three merged files (design review, finding R11). Each run
depends on its extracted netlist, `ignel/char.py`, `ignel/threshold.py` and `build/corner/CORNER.txt`,
which `python -m ignel char --corner C --stamp` rewrites only when the corner's process, vdd or temp
change, so an edit elsewhere in `signoff/leaves.toml` remakes no run; an edit to `ignel/char.py`, its
Liberty readers included, remakes every run.
