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

A Z held only by charge flips within nanoseconds under 1 uA; one held by the hold network moves by
the hold path's on-resistance times 1 uA, and Y, behind the output inverter, by far less.

Gear integration: under the trapezoidal rule, ngspice's default, a Y that RST has just taken to 0 rings
from step to step at the window's 1 ns steps, a figure of the method and not of the leaf. On the same
deck (`hold_th33_th22n`) without the Gear line, `worst_reset_droop_mv` is 43.18 mV at tt and 16.53 mV at
ss, against 0.0138 and 0.0327 mV with it; the held figures move by 10 uV at most (`worst_droop_mv` 0.0570 and
0.1150 mV without, 0.0560 and 0.1250 mV with). Commands, after the run below:

    D=build/signoff/leaves/spec/hold_th33_th22n/tt
    (cd $D && sed '/method=gear/d' hold.sp > trap.sp && SPICE_USERINIT_DIR=$OLDPWD/build/signoff/leaves/spice ngspice -b trap.sp > trap.log)
    python3 benches/hold.py ignel_ncl__th33_1 ignel_ncl__th22n_1 --log $D/trap.log --vdd 1.8

(ss: `D=.../ss`, `--vdd 1.6`.)

### Run time: three benches, not one

ngspice's time on a deck grows faster than the deck: one deck of all six leaves (146 instances) takes
298 s at tt, 65 s of it the transient, while the three benches take 43, 58 and 18 s (17, 18 and 7 s of
transient); most of the rest is set-up. signoff runs the benches and corners side by side, as many at
once as its `-j` allows, so the spec check takes about the sum of the six runs over `-j`. Seconds are
ngspice's `Total elapsed time` (and `Total analysis time`, the transient) in each run's `hold.log`:

| deck | instances | tt (s) | ss (s) | run |
|---|---|---|---|---|
| `hold` | 48 | 42.6 (16.6) | 38.2 (14.0) | `signoff run signoff/leaves.toml --only spec,faults -v -j 2`: spec check 124 s, faults 340 s |
| `hold_th44` | 56 | 58.4 (18.1) | 56.5 (22.3) | same run |
| `hold_th33_th22n` | 42 | 18.0 (7.0) | 21.0 (9.2) | same run |
| all six leaves in one deck | 146 | 297.8 (64.5) | 301.6 (68.7) | run outside signoff, commands below, tt and ss side by side |

Without `-j` (signoff's default, all six runs at once, machine load 6 to 8) the spec check took 52 s, the
runs 38.0, 47.5, 21.3 s at tt and 41.8, 50.3, 22.8 s at ss. One deck of the six would make the spec check
at least 300 s, at any `-j`, and each hold fault would simulate all six leaves at both corners; split in
three, `th22_hold_drop` runs `hold`, the other two run `hold_th33_th22n`, the shortest bench.

    mkdir -p /tmp/six && cat build/extracted/ignel_ncl__th{22,23,34w2,33,44,22n}_1.spice > /tmp/six/cells.spice
    SPICE_USERINIT_DIR=build/signoff/leaves/spice SIGNOFF_DIR=/tmp/six SIGNOFF_NETLIST=/tmp/six/cells.spice \
      SIGNOFF_HEADER=$PWD/build/signoff/leaves/spec/hold/tt/header.spice SIGNOFF_VDD=1.8 \
      python3 benches/hold.py ignel_ncl__th22_1 ignel_ncl__th23_1 ignel_ncl__th34w2_1 \
      ignel_ncl__th33_1 ignel_ncl__th44_1 ignel_ncl__th22n_1
    grep 'Total elapsed' /tmp/six/hold.log

(ss: the `ss` header and `SIGNOFF_VDD=1.6`; the folders exist after a `signoff run` of the spec check.)

### Figures

Run: `signoff run signoff/leaves.toml --only spec,faults -v -j 2` (spec rows on the extracted leaves;
spec 77 of 77 items, faults 5 of 5). An earlier run without `-j` gave the same figures. signoff runs each
row at every corner of the configuration, so with the project's ff corner (1.95 V, -40 C; Ignel:
architecture, section 5) the rows run at ff too: the ff column is from `signoff run signoff/leaves.toml`
in `make -j8 test` (spec 77 of 77 items, `build/signoff/leaves/spec/values.csv`), whose tt and ss figures
equal those of the run above.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | ff (1.95 V, -40 C) | row |
|---|---|---|---|---|
| `held_*`, all 68 | 1 | 1 | 1 | min 1 |
| `reset_th22n_*`, all 5 | 1 | 1 | 1 | min 1 |
| `hold.worst_droop_mv` (TH22, TH23, TH34w2) | 0.0573 mV | 0.1195 mV | 0.0317 mV | `worst_droop_mv`, max 160 mV |
| `hold_th44.worst_droop_mv` | 0.0280 mV | 0.0600 mV | 0.0150 mV | `worst_droop_th44_mv`, max 160 mV |
| `hold_th33_th22n.worst_droop_mv` | 0.0560 mV | 0.1250 mV | 0.0300 mV | `worst_droop_th33_th22n_mv`, max 160 mV |
| `hold_th33_th22n.worst_reset_droop_mv` | 0.0138 mV | 0.0327 mV | 0.0074 mV | `worst_reset_droop_th22n_mv`, max 160 mV |
| `worst_z_shift_mv`: `hold`, `hold_th44`, `hold_th33_th22n` | 26.51, 12.06, 12.05 mV | 34.82, 15.80, 15.79 mV | 21.24, 9.70, 9.70 mV | printed, no row |

Worst window per leaf, from the `hold.log` of the same run, read again by the bench:
`python3 benches/hold.py CELL ... --log build/signoff/leaves/spec/BENCH/CORNER/hold.log --vdd VDD`.

| leaf | Y droop tt / ss / ff (mV) | Z shift tt / ss / ff (mV) | window of the worst Z shift (tt / ss / ff) |
|---|---|---|---|
| TH22 | 0.0290 / 0.0630 / 0.0160 | 12.04 / 15.77 / 9.69 | B from NULL, draw / A from NULL, draw / B from NULL, draw |
| TH23 | 0.0523 / 0.1117 / 0.0292 | 21.27 / 28.06 / 17.04 | A from NULL, draw |
| TH34w2 | 0.0573 / 0.1195 / 0.0317 | 26.51 / 34.82 / 21.24 | A from NULL, draw |
| TH33 | 0.0330 / 0.0740 / 0.0180 | 12.03 / 15.77 / 9.68 | BC from NULL, draw / AB from NULL, draw / BC from NULL, draw |
| TH44 | 0.0280 / 0.0600 / 0.0150 | 12.06 / 15.80 / 9.70 | ABC from NULL, draw / ABC from NULL, draw / BCD from NULL, draw |
| TH22N, held (RST low) | 0.0560 / 0.1250 / 0.0300 | 12.05 / 15.79 / 9.70 | B from NULL, draw |
| TH22N, reset (RST high) | 0.0138 / 0.0327 / 0.0074 | 6.00 / 7.87 / 4.83 | AB from DATA, draw |

Y before RST rises (19 ns) is within 1 uV (tt) and 3.6 uV (ss) of its entry rail in every reset window.
The droop rows' bar, 160 mV, is 10% of the ss vdd, the plan's bar at ss; at tt and ff it is tighter than 10%.
The droops are printed in mV as named (`as_printed`), three orders under the bar.

### Planted faults

Each patch deletes one hold transistor; the leaf is drawn again from the patched netlist
(`make build/gds/CELL.gds build/lef/CELL.lef`). "Seen" is the faults check of the run above (signoff
runs the named row alone, at tt and ss); the other columns are the bench's figures in that run
(`build/signoff/leaves/faults/NAME/run/spec/BENCH/CORNER/command.log`); lvs and drc are from a copy of
the project with the patch applied and the leaf drawn again, then `signoff run signoff/leaves.toml --only lvs,drc,spec -j 2`.
The ff figures are from the faults check of `signoff run signoff/leaves.toml` in `make -j8 test` with the
ff corner (faults 7 of 7), which runs each named row at tt, ss and ff; its tt and ss figures equal these.

| fault | deleted | seen | rows at 0 (tt, ss and ff) | `worst_droop_mv` tt / ss / ff | faulted leaf |
|---|---|---|---|---|---|
| `th22_hold_drop` | TH22 XN3, hold1 nfet on A | `spec:held_th22_A_data` | `held_th22_A_data` alone | 1805.4 / 1608.0 / 1953.7 | lvs, drc pass |
| `th33_hold_drop` | TH33 XP7, hold0 pfet on Y (p6 to VPWR) | `spec:held_th33_A_null` | the six `held_th33_*_null` (A, B, C, AB, AC, BC) | 1867.4 / 1613.1 / 2017.5 | 5.52 x 4.08 um; lvs (15 devices), drc pass |
| `th22n_hold_drop` | TH22N XN4, hold1 nfet on A (Z to n3) | `spec:held_th22n_A_data` | `held_th22n_A_data` alone; the five `reset_*` stay 1 | 1806.9 / 1609.7 / 1954.7 | lvs (15 devices), drc pass |

Which rows each fault loses follows from the netlist: without XP7, XP4 to XP6 no longer reach VPWR, so in
no held state entered from NULL does anything tie Z high; without XN4, in A = 1, B = 0 from DATA XN5 and the
set stack (XN2, XN3) are off and hold0 waits for Y = 0. `tests/test_hold.py` checks the same at switch
level on the patched netlists, and that each `[[fault]]` names a row its patch loses. Each fault's row
is the first of the rows it loses; the copies' spec runs show every other row of the three benches met,
apart from the droop row of the faulted leaf's bench.

### Hand check: TH22, A held from DATA, 1 uA pushed into Z, ss 100 C

| quantity | value | made by |
|---|---|---|
| Z shift, bench (window `th22_a_data_push`) | 7.88 mV | bench run, `zmax_th22_a_data_push` in `hold.log` |
| Z shift, 0 uA | 0.02 mV | second simulation, `--current-ua 0` |
| hold path alone (XN3 over XN5, gates at vdd, 1 uA) | 7.82 mV, so 3.9 kOhm a device | `.op` deck below |
| Y departure, bench | 0.063 mV, at 30.7 ns | `ymin`, `ymax` of `th22_a_data_push` |
| Y departure, 0 uA | 0.001 mV | second simulation |

The Z shift is the hold path's on-resistance times 1 uA to within 1%. At Z = 8 mV the output
inverter's nfet is far below threshold; Y's largest departure falls in the 1 ns ramp of the test
current, coupled through the Y-Z capacitance, and without the current Y stays within 1 uV.

Commands (from the project's root, after `signoff sim signoff/leaves.toml hold --corner ss`):

    R=build/signoff/leaves.sim.hold/spec/hold/ss
    mkdir -p /tmp/hand0
    SPICE_USERINIT_DIR=build/signoff/leaves.sim.hold/spice SIGNOFF_DIR=/tmp/hand0 \
      SIGNOFF_HEADER=$PWD/$R/header.spice SIGNOFF_NETLIST=$PWD/$R/cells.spice SIGNOFF_VDD=1.6 \
      python3 benches/hold.py ignel_ncl__th22_1 --current-ua 0

    * TH22 hold1 path alone: XN3 (gate A) over XN5 (gate Y), 1 uA pushed into Z, ss 100 C
    .include "build/signoff/leaves.sim.hold/spec/hold/ss/header.spice"
    vg g 0 {vdd}
    xn3 z g n2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    xn5 n2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    i1 0 z 1u
    .op
    .control
    run
    print v(z) v(n2)
    .endc
    .end

(`v(z) = 7.815 mV`, `v(n2) = 3.900 mV`.)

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

`signoff extract` needs no `../shared` beside the folder it runs in: in a folder with no `../shared`,
it wrote the extracted leaf (exit 0, 1.7 s wall time) after, from the project's root with a built leaf:

    mkdir -p /tmp/sx/cells /tmp/sx/build/gds /tmp/sx/signoff && cp signoff/*.toml /tmp/sx/signoff/
    cp cells/ignel_ncl__inv_1.spice /tmp/sx/cells/ && cp build/gds/ignel_ncl__inv_1.gds /tmp/sx/build/gds/
    (cd /tmp/sx && time signoff extract signoff/leaves.toml ignel_ncl__inv_1)
