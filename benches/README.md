# Benches

## hold (`benches/hold.py`)

The per-leaf hold bench of architecture, section 7, as three signoff `[[bench]]` commands
(`python3 benches/hold.py CELL ...`, one run per corner, one ngspice process, one thread), on every
leaf with hysteresis:

| bench | leaves (extracted netlists) | instances | figures |
|---|---|---|---|
| `hold` | `ignel_ncl__th22_1`, `ignel_ncl__th23_1`, `ignel_ncl__th34w2_1` | 48 | 24 `held_*`, `worst_droop_mv`, `worst_z_shift_mv` |
| `hold_th44` | `ignel_ncl__th44_1` | 56 | 28 `held_*`, `worst_droop_mv`, `worst_z_shift_mv` |
| `hold_th33_th22n` | `ignel_ncl__th33_1`, `ignel_ncl__th22n_1` | 42 | 16 `held_*`, 5 `reset_*`, `worst_droop_mv`, `worst_reset_droop_mv`, `worst_z_shift_mv` |

| item | value |
|---|---|
| held states | weighted sum above 0 and below the threshold, from `ignel.threshold.GATES`: TH22 A, B; TH23 A, B, C; TH34w2 A, B, C, D, BC, BD, CD; TH33 A, B, C, AB, AC, BC; TH44 A, B, C, D, AB, AC, AD, BC, BD, CD, ABC, ABD, ACD, BCD; TH22N A, B |
| entry | from DATA: all inputs rise at 2 ns, the others fall at 10 ns (Y = 1); from NULL: the state's inputs rise at 10 ns (Y = 0); TH22N's RST low (dc 0) |
| reset (TH22N) | from A and B, each from DATA and from NULL, and from DATA (A and B at 1, Y = 1): RST rises at 20 ns and stays high |
| test current | 1 uA drawn from Z (one instance) and pushed into Z (a second instance); ramp 30-31 ns, full 31-1031 ns |
| window | 30 ns to 1031 ns; `.meas` min and max of Y and Z; in a reset window also Y at 19 ns (`find ... at=19n`) |
| pass, held | Y within 10% of vdd of its rail over the window, both polarities: `held_<leaf>_<state>_<from> = 1` |
| pass, reset | Y within 10% of vdd of its entry rail at 19 ns, and within 10% of vdd of 0 over the window (RST high), both polarities: `reset_th22n_<state>_<from> = 1` |
| figures | 68 `held_*`, 5 `reset_*`; per bench `worst_droop_mv` (largest departure of Y from its rail in any held window), `worst_z_shift_mv` (same for Z, no row); `worst_reset_droop_mv` (Y from 0 in any reset window) |
| rows | 77 in `signoff/leaves.toml`: `held_*` and `reset_*` min 1; `worst_droop_mv`, `worst_droop_th44_mv`, `worst_droop_th33_th22n_mv`, `worst_reset_droop_th22n_mv` max 160 mV |
| Z | the net that gates the output inverter; the run's copy of the netlist (`hold_cells.spice`) adds it to the `.subckt` port list |
| transient | 1037 ns, steps of 1 ns at most, Gear integration (`.option method=gear`) |
| ngspice init | the run folder's `.spiceinit` (benches/spice_run.py, shared with the slice bench): signoff's own lines (`ngbehavior=hsa` and the rest, from `$SPICE_USERINIT_DIR`), then one thread; before, it held the one-thread line alone, and ngspice, which then skips signoff's, logged "No compatibility mode selected!". With signoff's lines kept, `signoff run signoff/leaves.toml --only spec -v` printed the same worst droops as the table below (0.0827, 0.043, 0.079, 0.0203 mV) |

A Z held only by charge flips within nanoseconds under 1 uA; one held by the hold network moves by
the hold path's on-resistance times 1 uA, and Y, behind the output inverter, by far less.

Leaves measured: the 10-track leaves (3.40 um high; nfets 0.63 um, pfets 0.64 um), extracted. Run, called
"the run above" from here on: `signoff run signoff/leaves.toml --only spec,faults -v -j 2`, 8 min 38 s
wall time; spec 77 of 77 items (157 s), faults 7 of 7 (361 s). Other work shared the machine's 8 cores:
load average 9.4 at the start, 12.3 during the faults check, 4.6 at the end (`uptime`). A figure from
another run names its command.

Gear integration: under the trapezoidal rule, ngspice's default, a Y that RST has just taken to 0 rings
from step to step, a figure of the method and not of the leaf. On the same deck (`hold_th33_th22n`)
without the Gear line, `worst_reset_droop_mv` is 49.67 mV at tt, 36.35 mV at ss and 31.04 mV at ff,
against 0.0087, 0.0203 and 0.0048 mV with it; the held figures move by 3 uV at most (`worst_droop_mv`
0.0390, 0.0760, 0.0210 mV without, 0.0370, 0.0790, 0.0200 mV with), and all 21 `held_*` and `reset_*`
figures are 1 either way. ngspice: 18.2, 17.4 and 19.2 s a run without the Gear line (`Total elapsed
time` in `trap.log`), tt, ss and ff side by side. Commands, after the run above:

    D=build/signoff/leaves/spec/hold_th33_th22n/tt
    (cd $D && sed '/method=gear/d' hold.sp > trap.sp && SPICE_USERINIT_DIR=$OLDPWD/build/signoff/leaves/spice ngspice -b trap.sp > trap.log)
    python3 benches/hold.py ignel_ncl__th33_1 ignel_ncl__th22n_1 --log $D/trap.log --vdd 1.8

(ss: `D=.../ss`, `--vdd 1.6`; ff: `D=.../ff`, `--vdd 1.95`.) The ringing, at tt: with
`.print tran v(y_th22n_ab_data_reset_draw)` added to `trap.sp`, that Y falls from 1.8 V to 0 between
20.2 and 20.4 ns, then changes sign at every step: -91 mV at 20.4 ns, +80, -69, ... +50 mV at 30 ns
(the worst of the window), then 2.7, -2.4, 2.2, -2.1 mV, and 0.14 mV at most from 31.1 ns on.

### Run time: three benches, not one

ngspice's time on a deck grows faster than the deck: one deck of all six leaves (146 instances) takes
241 s at tt, 48 s of it the transient, while the three benches take 35, 52 and 16 s (10, 16 and 6 s of
transient); most of the rest is set-up. signoff runs the benches and corners side by side, as many at
once as its `-j` allows, so the spec check takes about the sum of the nine runs over `-j` (301 s over 2
against 157 s in the run above). Seconds are ngspice's `Total elapsed time` (and `Total analysis time`,
the transient) in each run's `hold.log`:

| deck | instances | tt (s) | ss (s) | ff (s) | run |
|---|---|---|---|---|---|
| `hold` | 48 | 34.9 (10.3) | 37.4 (13.4) | 34.8 (13.8) | `signoff run signoff/leaves.toml --only spec,faults -v -j 2`: spec check 157 s, faults 361 s |
| `hold_th44` | 56 | 52.3 (15.8) | 47.9 (13.1) | 49.5 (15.0) | same run |
| `hold_th33_th22n` | 42 | 15.8 (5.6) | 17.4 (6.5) | 11.4 (4.5) | same run |
| all six leaves in one deck | 146 | 241.4 (48.1) | 256.6 (53.2) | not run | run outside signoff, commands below, tt and ss side by side; load average 5.1 at the start, 10.1 at the end |

Without `-j` (signoff's default, all nine runs at once; load average 4.6 before the run and 5.8 after)
the spec check took 46 s, the runs 43.6, 38.6, 14.6 s at tt, 30.5, 38.3, 16.9 s at ss and 33.7, 40.9,
9.6 s at ff (`signoff run signoff/leaves.toml --only spec -v --out DIR`; its `values.csv` equals the run
above's). One deck of the six would make the spec check at least 240 s, at any `-j`, and each hold fault
would simulate all six leaves at all three corners; split in three, `th22_hold_drop` runs `hold`, the
other two run `hold_th33_th22n`, the shortest bench.

    mkdir -p /tmp/six && cat build/extracted/ignel_ncl__th{22,23,34w2,33,44,22n}_1.spice > /tmp/six/cells.spice
    SPICE_USERINIT_DIR=build/signoff/leaves/spice SIGNOFF_DIR=/tmp/six SIGNOFF_NETLIST=/tmp/six/cells.spice \
      SIGNOFF_HEADER=$PWD/build/signoff/leaves/spec/hold/tt/header.spice SIGNOFF_VDD=1.8 \
      python3 benches/hold.py ignel_ncl__th22_1 ignel_ncl__th23_1 ignel_ncl__th34w2_1 \
      ignel_ncl__th33_1 ignel_ncl__th44_1 ignel_ncl__th22n_1
    grep 'Total elapsed' /tmp/six/hold.log

(ss: a folder of its own, the `ss` header and `SIGNOFF_VDD=1.6`; the folders exist after a `signoff run`
of the spec check.) The one deck gives the three benches' figures: all 73 `held_*` and `reset_*` 1,
`worst_droop_mv` 0.0414 (tt) and 0.0827 mV (ss), `worst_reset_droop_mv` 0.0087 and 0.0203 mV;
`worst_z_shift_mv` 26.11 and 34.36 mV, within 0.03 mV of `hold`'s.

### Figures

Run: the run above (spec rows on the extracted leaves, `build/signoff/leaves/spec/values.csv`). signoff
runs each row at every corner of the configuration, so with the project's ff corner (1.95 V, -40 C;
Ignel: architecture, section 5) the rows run at tt, ss and ff.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | ff (1.95 V, -40 C) | row |
|---|---|---|---|---|
| `held_*`, all 68 | 1 | 1 | 1 | min 1 |
| `reset_th22n_*`, all 5 | 1 | 1 | 1 | min 1 |
| `hold.worst_droop_mv` (TH22, TH23, TH34w2) | 0.0414 mV | 0.0827 mV | 0.0225 mV | `worst_droop_mv`, max 160 mV |
| `hold_th44.worst_droop_mv` | 0.0200 mV | 0.0430 mV | 0.0110 mV | `worst_droop_th44_mv`, max 160 mV |
| `hold_th33_th22n.worst_droop_mv` | 0.0370 mV | 0.0790 mV | 0.0200 mV | `worst_droop_th33_th22n_mv`, max 160 mV |
| `hold_th33_th22n.worst_reset_droop_mv` | 0.0087 mV | 0.0203 mV | 0.0048 mV | `worst_reset_droop_th22n_mv`, max 160 mV |
| `worst_z_shift_mv`: `hold`, `hold_th44`, `hold_th33_th22n` | 26.09, 11.87, 11.84 mV | 34.34, 15.57, 15.52 mV | 20.95, 9.56, 9.55 mV | printed, no row |

Worst window per leaf, from the `hold.log` of the same run, read again by the bench:
`python3 benches/hold.py CELL ... --log build/signoff/leaves/spec/BENCH/CORNER/hold.log --vdd VDD`.

| leaf | Y droop tt / ss / ff (mV) | Z shift tt / ss / ff (mV) | window of the worst Z shift (tt / ss / ff) |
|---|---|---|---|
| TH22 | 0.0190 / 0.0390 / 0.0100 | 11.84 / 15.51 / 9.54 | B from NULL, draw / A from NULL, draw / B from NULL, draw |
| TH23 | 0.0292 / 0.0605 / 0.0160 | 20.93 / 27.60 / 16.78 | A from NULL, draw |
| TH34w2 | 0.0414 / 0.0827 / 0.0225 | 26.09 / 34.34 / 20.95 | A from NULL, draw |
| TH33 | 0.0200 / 0.0430 / 0.0110 | 11.83 / 15.52 / 9.53 | BC from NULL, draw / AB from NULL, draw / BC from NULL, draw |
| TH44 | 0.0200 / 0.0430 / 0.0110 | 11.87 / 15.57 / 9.56 | ABC from NULL, draw |
| TH22N, held (RST low) | 0.0370 / 0.0790 / 0.0200 | 11.84 / 15.52 / 9.55 | B from NULL, draw |
| TH22N, reset (RST high) | 0.0087 / 0.0203 / 0.0048 | 5.90 / 7.75 / 4.77 | AB from DATA, draw |

Every leaf's worst held Z shift is in a window entered from NULL (Z high, 1 uA drawn), where the hold0
pfets, 0.64 um, hold Z; TH22's nfet hold path, 0.63 um, moves Z by 4.83 mV at ss (hand check below).
Y before RST rises (19 ns) is within 1 uV (tt, ff) and 2.6 uV (ss) of its entry rail in every reset
window (`grep ypre_ build/signoff/leaves/spec/hold_th33_th22n/CORNER/hold.log`, printed to 1 uV).
The droop rows' bar, 160 mV, is 10% of the ss vdd, the plan's bar at ss; at tt and ff it is tighter than 10%.
The droops are printed in mV as named (`as_printed`), three orders under the bar.

### Planted faults

Each patch deletes one hold transistor; the leaf is drawn again from the patched netlist
(`make build/gds/CELL.gds build/lef/CELL.lef`). "Seen" is the faults check of the run above (signoff
runs the named row alone, at tt, ss and ff); the next two columns are the bench's figures in that run
(`build/signoff/leaves/faults/NAME/run/spec/BENCH/CORNER/command.log`). The faulted leaf's size is the
draw step's line in that check's `build/signoff/leaves/faults/NAME/build.log` (`ignel_ncl__th33_1: 5.52 x
3.4 um`) and the SIZE of its LEF; lvs and drc are from a copy of the project with the patch applied and
the leaf drawn again, then `signoff run signoff/leaves.toml --only lvs,drc,spec -j 2` (lvs 24 of 24 and
drc 12 of 12 items in each copy).

| fault | deleted | seen | rows at 0 (tt, ss and ff) | `worst_droop_mv` tt / ss / ff | faulted leaf |
|---|---|---|---|---|---|
| `th22_hold_drop` | TH22 XN3, hold1 nfet on A | `spec:held_th22_A_data` | `held_th22_A_data` alone | 1803.8 / 1605.8 / 1952.6 | 4.60 x 3.40 um, as drawn without the fault; lvs (11 devices), drc pass |
| `th33_hold_drop` | TH33 XP7, hold0 pfet on Y (p6 to VPWR) | `spec:held_th33_A_null` | the six `held_th33_*_null` (A, B, C, AB, AC, BC) | 1821.3 / 1644.6 / 1969.7 | 5.52 x 3.40 um (4.60 x 3.40 without the fault); lvs (15 devices), drc pass |
| `th22n_hold_drop` | TH22N XN4, hold1 nfet on A (Z to n3) | `spec:held_th22n_A_data` | `held_th22n_A_data` alone; the five `reset_*` stay 1 | 1804.4 / 1606.4 / 1952.8 | 6.44 x 3.40 um, as drawn without the fault; lvs (15 devices), drc pass |

Which rows each fault loses follows from the netlist: without XP7, XP4 to XP6 no longer reach VPWR, so in
no held state entered from NULL does anything tie Z high; without XN4, in A = 1, B = 0 from DATA XN5 and the
set stack (XN2, XN3) are off and hold0 waits for Y = 0. `tests/test_hold.py` checks the same at switch
level on the patched netlists, and that each `[[fault]]` names a row its patch loses. Each fault's row
is the first of the rows it loses; the copies' spec runs show every other row of the three benches met,
apart from the droop row of the faulted leaf's bench (spec 75, 70 and 75 of 77 items). The faulted TH33
is two columns wider: without XP7, XN7 has no pfet to share its column, and the order puts it alone at
the cell's edge behind a diffusion break (draw step, in the faults check and in the copy: `order optimal,
10 columns, 1 diffusion break(s)`; without the fault 8 columns and none; `build/plan/ignel_ncl__th33_1.json`).

### Hand check: TH22, A held from DATA, 1 uA pushed into Z, ss 100 C

| quantity | value | made by |
|---|---|---|
| Z shift, bench (window `th22_a_data_push`) | 4.83 mV | bench run, `zmax_th22_a_data_push` in `hold.log` |
| Z shift, 0 uA | 0.013 mV | second simulation, `--current-ua 0` |
| hold path alone (XN3 over XN5, 0.63 um, gates at vdd, 1 uA) | 4.80 mV, so 2.40 kOhm a device | `benches/hold_path.py` on `benches/hold_path.sp` |
| Y departure, bench | 0.039 mV, at 30.7 ns | `ymin`, `ymax` of `th22_a_data_push` |
| Y departure, 0 uA | 0.001 mV | second simulation |

The Z shift is the hold path's on-resistance times 1 uA to within 1% (4.83 against 4.80 mV). At Z = 5 mV
the output inverter's nfet is far below threshold; Y's largest departure falls in the 1 ns ramp of the
test current, coupled through the Y-Z capacitance, and without the current Y stays within 1 uV.

Commands (from the project's root; `signoff sim` took 41 s wall time, the other two 2.4 and 0.7 s):

    signoff sim signoff/leaves.toml hold --corner ss
    R=build/signoff/leaves.sim.hold/spec/hold/ss
    mkdir -p /tmp/hand0
    SPICE_USERINIT_DIR=build/signoff/leaves.sim.hold/spice SIGNOFF_DIR=/tmp/hand0 \
      SIGNOFF_HEADER=$PWD/$R/header.spice SIGNOFF_NETLIST=$PWD/$R/cells.spice SIGNOFF_VDD=1.6 \
      python3 benches/hold.py ignel_ncl__th22_1 --current-ua 0
    python3 benches/hold_path.py --header $R/header.spice

`benches/hold_path.py` copies the header into its run folder (`build/hold_path/`), runs the deck once (one
thread) and prints `z_mv = 4.8003`, `n2_mv = 2.3974`, `r_xn3_kohm = 2.4029`, `r_xn5_kohm = 2.3974`; it
fails where the deck's `w_um` is not the width of XN3 and XN5 in the committed TH22 netlist
(`tests/test_hold_path.py`).

## sizing (`benches/sizing.py`)

The leaf sizing study: TH23, TH34w2 and TH22N drawn, extracted and characterised at each named sizing of
`ignel.threshold` (SIZINGS: per-network widths and the height in tracks they are meant for). Not a signoff
bench; `make -j8 sizing` runs it and writes `reports/sizing.md` (figures, the refused sizings, the hand
calculation, each run's wall time).

| item | value |
|---|---|
| run folder | `build/sizing/NAME/`: `cells/` (`python -m ignel threshold --sizing NAME --root build/sizing/NAME CELL ...`), `rules/sky130A.toml` (the project's, `row_tracks` = the sizing's tracks), `signoff/` (copies of `signoff/*.toml`) |
| steps, per cell | in the run folder `python -m ignel draw CELL`, then `signoff extract signoff/leaves.toml CELL`; from the project root `python -m ignel char CELL --corner C --run ARC --root build/sizing/NAME` for every arc at tt and ss |
| processes | one a step (CP-SAT on one worker, ngspice on one thread), `--jobs N` at a time (make's `-j`); a cell's char runs start once it is extracted |
| records | `build/sizing/NAME/runs/CELL.STEP.json` (command, folder, wall time, exit code, last line) beside its `.log`; a refused draw is kept and not tried again until its inputs change |
| figures | area_um2 (prBoundary), delay_ns and energy_fj (mean over the arcs, each arc's slowest side state) at the grid point of a leaf driving 2.5 leaf inputs, and at 0.06 ns, 0.005 pF; their product and ratios to `today_12` |
| hand calculation | `python3 benches/sizing.py hand` runs `benches/sizing_ion.sp` (from `$PDK_ROOT`, the kit's tt models): on-currents of one nfet, two nfets in series and one pfet, gate and drain capacitance at vdd/2 |

`signoff extract` needs no lock folder beside the folder it runs in: in a folder with none beside it,
it wrote the extracted leaf (exit 0, 1.4 s wall time) after, from the project's root with a built leaf:

    mkdir -p /tmp/sx/cells /tmp/sx/build/gds /tmp/sx/signoff && cp signoff/*.toml /tmp/sx/signoff/
    cp cells/ignel_ncl__inv_1.spice /tmp/sx/cells/ && cp build/gds/ignel_ncl__inv_1.gds /tmp/sx/build/gds/
    (cd /tmp/sx && time signoff extract signoff/leaves.toml ignel_ncl__inv_1)

## slice sim (`benches/slice_sim.py`)

The bit slice in Icarus (Ignel: architecture, section 6): `benches/slice_tb.v` runs one slice, and
`benches/stack4_tb.v` four slices stacked as in the macro (carry from bit i to bit i + 1, lanes shifted three
positions a slice, bit 0's lane 0 a TH12 on the carry-in rails because the carry-in slice is not built yet).
Both drive a four-phase environment (reset; DATA with `ki` and `req` high, then NULL with both low), each wait
bounded by a count of steps. `benches/slice_sim.py` compiles each with the built slice
(`build/verilog/ignel_add4_bit.v`) and the leaves' views (`verilog/ignel_ncl__*.v`, specify delays on: `-gspecify`), runs
vvp, and judges every printed line against a Python reference: a full adder (dual-rail, NULL in, NULL out for
the held cases) and the lane positions worked out from `ignel.slice`'s lane ports. Any tool warning, an
unparsed line, a missing or extra case, a wait that ran out or a mismatch fails the run.

| figure | value |
|---|---|
| slice_cases, slice_null_waves | 8, 8 |
| slice_mismatches, slice_lane_mismatches, slice_timeouts | 0, 0, 0 |
| stack_cases (all 256 x 2 of a, b, cin) | 512 |
| stack_hold_cases (a0-a3, b0-b3 and cin each held NULL, the rest DATA) | 9 |
| stack_lanes, stack_lanes_told_apart (every lane's pattern over the 9 held cases differs from every other's) | 13, 13 |
| stack_mismatches, stack_lane_mismatches, stack_timeouts | 0, 0, 0 |

Run: `python3 benches/slice_sim.py` after `make slice-views` (both benches in about 0.5 s); tests/test_slice_sim.py
runs it and feeds the parser made-up lines (a garbled line, a missing case, a wrong sum, carry or lane, a timeout,
no iverilog).

## slice bench (`benches/slice_bench.py`)

The bench on the extracted bit slice (Ignel: architecture, section 6), a signoff `[[bench]]` command run once a
corner (`python3 benches/slice_bench.py`, one ngspice process, one thread), with its `[[spec]]` rows in
`signoff/adder.toml`. The environment follows the macro's handshake for one bit, with the operand and carry-in
rails from ideal sources:

| item | value |
|---|---|
| netlist | `$SIGNOFF_NETLIST` (signoff's extracted `ignel_add4_bit`, flat, the schematic's port order), or `--netlist PATH`; every port is mapped by name, an unknown or missing one fails |
| ki | the input register's Ki is the output register's Ko: `ignel_ncl__inv_1` on done_s, from `build/extracted/ignel_ncl__inv_1.spice` (`make extracted`); a netlist that defines that leaf itself fails |
| req | high to ask for DATA; low once done_s rises (the sample); high again once done_s falls |
| cin | unregistered, on ci0/ci1, with a and b |
| lanes | `lane[0..9]` tied to ground |
| reset | rst high, every rail NULL, req high; rst falls at 1 ns; the script starts at 2 ns |
| cases | the eight (a, b, cin), in the order 000, 001, ... 111, each DATA then NULL |
| edges | straight ramps of 0.1 ns (20-80% slew 0.06 ns, a Liberty index); DATA starts 1 ns after the step before |
| loads | none on s0, s1, co0 and co1 beyond the slice's own leaves (no next bit on the carry-out) |
| waits, per case | DATA: done_a and done_b rise, then done_s; sample s and co, req low, NULL; done_a and done_b fall, then done_s; req high |
| bound | each wait stops at its condition or after 2000 time points (`stop after`), whichever comes first; one that runs out ends the script (the case is a mismatch, later cases are not run) |
| transient | ngspice `.control` script (`stop when`, `alter` of the sources' pwl, `resume`), steps of 10 ps at most, Gear integration |
| mismatch | a wait that ran out; at the sample, the full adder's sum or carry rail not above vdd/2, or the other rail of the pair above it; a rail above vdd/2 once NULL has returned; both rails of s or of co above vdd/2 together anywhere in the case |
| figures | `cases` (cases run), `mismatches`, `sum_delay_ns` and `carry_delay_ns` (the worst over the cases, from the a rail's 50% crossing, which the b and cin rails share, to the 50% crossing of the sum rail's and the carry-out rail's rise), `longest_wait_points` (no row) |
| rows | `slice_cases` min 8, `slice_mismatches` max 0, at tt, ss and ff (the corners of `signoff/adder.limits.toml`); `slice_sum_delay`, `slice_carry_delay` stretch rows without a bound |
| fails (exit 1) | a missing netlist, inverter or header; a netlist without `.subckt ignel_add4_bit`; ngspice's exit code; an error line in its log; a missing, repeated, unknown or unparsed figure; a supply 1 mV off `$SIGNOFF_VDD`; ngspice not reading the run folder's `.spiceinit` (one thread, after signoff's own lines) |

The figures below are from a stand-in with the same subcircuit and ports (the extracted slice's are after the
Liberty comparison): the `.SUBCKT ignel_add4_bit` of `cdl/ignel_add4_bit.cdl` with the leaves' extracted
netlists. It has no inter-leaf wiring, so its delays are the leaves' alone; the extracted slice adds its wires.
Header and supply are the leaves' sign-off headers of the same corners (tt 1.8 V 25 C, ss 1.6 V 100 C, ff 1.95 V
-40 C, as in `signoff/adder.limits.toml`):

    mkdir -p build/slice_bench
    (sed -n '/^\.SUBCKT/,/^\.ENDS/p' cdl/ignel_add4_bit.cdl; cat build/extracted/ignel_ncl__{th22n,th23,th34w2,th12}_1.spice) \
      > build/slice_bench/stand_in.spice
    mkdir -p build/slice_bench/tt
    SPICE_USERINIT_DIR=build/signoff/leaves/spice SIGNOFF_DIR=build/slice_bench/tt SIGNOFF_VDD=1.8 \
      SIGNOFF_HEADER=$PWD/build/signoff/leaves/spec/hold/tt/header.spice \
      python3 benches/slice_bench.py --netlist build/slice_bench/stand_in.spice

(ss: `ss` folders and `SIGNOFF_VDD=1.6`; ff: `ff` and `1.95`; the headers exist after a `signoff run` of
`signoff/leaves.toml`'s spec check.) The same bench through signoff itself, in a scratch project holding
`signoff/adder.limits.toml`, `benches/slice_bench.py`, the inverter's extracted netlist, and a configuration of
that include, one `[[cell]]` `ignel_add4_bit` (schematic: the stand-in, `row = false`) and the bench's entries (now
in `signoff/adder.toml`), gave the same figures to the last digit: `signoff sim signoff/try.toml slice --corner C
--schematic`, 9.2, 10.8 and 9.9 s wall time at tt, ss and ff, each row met or printed.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| `cases` | 8 | 8 | 8 | min 8 |
| `mismatches` | 0 | 0 | 0 | max 0 |
| `sum_delay_ns` | 1.0881 (case 0 1 1) | 1.6748 (0 1 1) | 0.7542 (0 1 1) | stretch, no bound |
| `carry_delay_ns` | 0.6098 (case 1 0 0) | 0.9310 (1 0 0) | 0.4268 (0 1 1) | stretch, no bound |
| `longest_wait_points` | 148 | 171 | 135 | none; the bound is 2000 |
| wall time (s) | 8.6 | 12.8 | 7.1 | tt and ss side by side, then ff; load average 1.5 to 1.7 (`uptime`) |

Each case's delays: `python3 benches/slice_bench.py --log build/slice_bench/C/slice_bench.log --vdd V`. The two
slowest cases at every corner are (0, 1, 1) and (1, 0, 0): the carry rail is set by cin, there from the start, and
b's input register, which arrives last (rb drives 16.0 fF of pins against ra's 14.4 fF, and in the Liberty sum
below TH23 takes 0.2838 ns from B against 0.2585 ns from A, at tt); (0, 0, 0) and (1, 1, 1), where all three
inputs set the carry, are the fastest (0.49 ns at tt).

Time steps: the script's ramps are no breakpoints of ngspice's, so the step ceiling sets how well a ramp is seen.
At 5 ps instead of 10 ps the tt delays move by 1.3 and 0.6 ps (1.0868 and 0.6092 ns; 15 s of ngspice), and
`longest_wait_points` doubles to 295:

    (cd build/slice_bench/tt && sed 's/^tran 10p \([0-9.]*\)n 0 0.01n$/tran 10p \1n 0 0.005n/' slice_bench.sp > fine.sp \
      && ngspice -b fine.sp > fine.log 2> fine.err)
    python3 benches/slice_bench.py --log build/slice_bench/tt/fine.log --vdd 1.8

Two broken stand-ins show what the bench counts (tt, same commands with `--netlist` the changed file):

| stand-in | change | figures |
|---|---|---|
| sum rails swapped | `sed 's/^Xout_s0 sm0 /Xout_s0 sm1 /; s/^Xout_s1 sm1 /Xout_s1 sm0 /'` | cases 8, mismatches 8 (each case: the wanted s rail low, the other high), exit 0 |
| done_s stuck | `sed 's/^Xcomp_s s0 s1 /Xcomp_s s0 s0 /'` | cases 2, mismatches 1: case 1 (sum 1) waits 2000 points for done_s and ends the script; exit 0, 4.9 s |

### Liberty comparison

The bench's delays against the Liberty's, summed along the same path: the operand's input register (TH22N A to
Y, ki high), the carry (TH23; A from a, B from b), the other rail's sum gate (TH34w2 A, the weight-2 carry input)
and output register (TH22N A to Y, req high), every output rising. Each stage is read by bilinear interpolation in
the Liberty's tables (the slowest of the arc's side states) at the bench's input slew, 0.06 ns, for the first
stage and the stage before's output slew after it; each net's load is the Liberty pin capacitance of every leaf
input on it in the slice's schematic (the stand-in has no wiring either). Of the four paths (a or b, rail 0 or 1),
the worst: b's, as in the bench.

| corner | bench sum (ns) | Liberty sum (ns) | Liberty - bench | bench carry (ns) | Liberty carry (ns) | Liberty - bench |
|---|---|---|---|---|---|---|
| tt | 1.0881 | 1.0975 | +0.9% | 0.6098 | 0.6152 | +0.9% |
| ss | 1.6748 | 1.6826 | +0.5% | 0.9310 | 0.9290 | -0.2% |
| ff | 0.7542 | 0.7620 | +1.0% | 0.4268 | 0.4311 | +1.0% |
| tt, falling tables instead (a swapped edge) | 1.0881 | 1.5466 | +42% | 0.6098 | 0.7537 | +24% |

The tt path, b1 to s0 (`python3 benches/slice_bench.py --liberty lib/ignel_ncl__tt.lib`):

| stage | arc | input slew (ns) | load (fF) | delay (ns) | output slew (ns) |
|---|---|---|---|---|---|
| input register | TH22N A to Y (rb1) | 0.0600 | 15.999 | 0.3314 | 0.2603 |
| carry | TH23 B to Y (co1) | 0.2603 | 5.017 | 0.2838 | 0.1234 |
| sum | TH34w2 A to Y (sm0) | 0.1234 | 5.372 | 0.2525 | 0.1385 |
| output register | TH22N A to Y (s0) | 0.1385 | 2.255 | 0.2298 | 0.0979 |

Commands: `python3 benches/slice_bench.py --liberty lib/ignel_ncl__C.lib` (C = tt, ss, ff; it prints every stage
of the four paths, then `lib_carry_delay_ns` and `lib_sum_delay_ns`); the swapped-edge row adds `--edge fall`. The
bench's figures are the runs above. Within 1% at each corner, where a factor of 2 would be 50% or 100% off and a
swapped edge 24% and 42%.

On the extracted slice (signoff's `build/extracted/ignel_add4_bit.spice`, the routed slice with its 177.1 fF of
wiring, pex "c"), run by signoff as the bench `slice` in `make -j8 test` at commit 50c4d13 (`signoff run
signoff/adder.toml`, its spec check; the figures from `build/signoff/adder/report.json`):

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| `cases` | 8 | 8 | 8 | min 8: met |
| `mismatches` | 0 | 0 | 0 | max 0: met |
| `sum_delay_ns` | 1.3507 | 2.0695 | 0.9403 | stretch, no bound |
| `carry_delay_ns` | 0.7174 | 1.0934 | 0.5028 | stretch, no bound |

Against the Liberty sum above (which counts the leaf pins on each net and no wire), the extracted slice is slower by
23% (sum) and 17% (carry) at tt, 23% and 18% at ss, 23% and 17% at ff: the wiring's capacitance, about 5.5 fF a net
on average (177.1 fF over 32 nets), on nets whose pin loads are 2 to 16 fF. The stand-in's within-1% match is the
comparison of the bench with the Liberty; this row shows what the routing adds.
