# Benches

## hold (`benches/hold.py`)

The per-leaf hold bench of architecture, section 7, as a signoff `[[bench]]` command
(`python3 benches/hold.py CELL ...`, one run per corner, one ngspice process, one thread).

| item | value |
|---|---|
| leaves | `ignel_ncl__th22_1`, `ignel_ncl__th23_1`, `ignel_ncl__th34w2_1` (extracted netlists) |
| held states | weighted sum above 0 and below the threshold, from `ignel.threshold.GATES`: TH22 A, B; TH23 A, B, C; TH34w2 A, B, C, D, BC, BD, CD |
| entry | from DATA: all inputs rise at 2 ns, the others fall at 10 ns (Y = 1); from NULL: the state's inputs rise at 10 ns (Y = 0) |
| test current | 1 uA drawn from Z (one instance) and pushed into Z (a second instance); ramp 30-31 ns, full 31-1031 ns |
| window | 30 ns to 1031 ns; `.meas` min and max of Y and Z |
| pass | Y within 10% of vdd of its rail over the window, both polarities: `held_<leaf>_<state>_<from> = 1` |
| figures | 24 `held_*`, `worst_droop_mv` (largest departure of Y from its rail in any window), `worst_z_shift_mv` (same for Z, no row) |
| Z | the net that gates the output inverter; the run's copy of the netlist (`hold_cells.spice`) adds it to the `.subckt` port list |
| instances | 48 leaf instances side by side in one transient of 1037 ns |

A Z held only by charge flips within nanoseconds under 1 uA; one held by the hold network moves by the
hold path's on-resistance times 1 uA, and Y, behind the output inverter, by far less.

### Figures

Run: `signoff run signoff/leaves.toml --only spec,faults -v` (spec rows on the extracted leaves).

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | row |
|---|---|---|---|
| `held_*`, all 24 | 1 | 1 | min 1 |
| `worst_droop_mv` | 0.121 mV | 0.1155 mV | max 160 mV |
| `worst_z_shift_mv` | 26.18 mV | 34.36 mV | printed, no row |

Worst window per leaf, from the `hold.log` of the same run (read with `parse`, `droop_v` and
`z_shift_v` of `benches/hold.py`):

| leaf | Y droop tt / ss (mV) | Z shift tt / ss (mV) | window of the worst Z shift |
|---|---|---|---|
| TH22 | 0.105 / 0.067 | 11.99 / 15.67 | A from NULL, draw (hold0 pfets) |
| TH23 | 0.102 / 0.108 | 21.03 / 27.66 | A from NULL, draw |
| TH34w2 | 0.121 / 0.116 | 26.18 / 34.36 | A from NULL, draw |

The droop row's bar, 160 mV, is 10% of the ss vdd, the plan's bar at ss; at tt it is tighter than 10%.
The droop is printed in mV as named (`as_printed`), three orders under the bar.

### Planted fault

`tests/faults/th22_hold_drop.patch` deletes XN3 (hold1 nfet gated by A) from TH22; the order then
holds its A-gated pfet alone in a column between diffusion breaks, and the leaf is drawn again
(LVS and DRC clean on the faulted leaf). Figures of a copy of the project with the patch applied,
`make build/gds/ignel_ncl__th22_1.gds build/lef/ignel_ncl__th22_1.lef`, then
`signoff run signoff/leaves.toml --only lvs,drc,spec`:

| fault | seen | figures of the faulted run |
|---|---|---|
| `th22_hold_drop` | `spec:held_th22_A_data` fails at tt and ss; lvs and drc pass | `held_th22_A_data = 0`, the other 23 `held_*` = 1; `worst_droop_mv` 1817.9 (tt), 1629.3 (ss) |

An earlier form of the patch moved XN3's drain onto its source instead of deleting it, because the
draw step then left a lone pfet's gate unconnected; it gave the same row failing (1823 and 1634 mV).

### Hand check: TH22, A held from DATA, 1 uA pushed into Z, ss 100 C

| quantity | value | made by |
|---|---|---|
| Z shift, bench (window `th22_a_data_push`) | 7.88 mV | bench run, `zmax_th22_a_data_push` in `hold.log` |
| Z shift, 0 uA | 0.06 mV | second simulation, `--current-ua 0` |
| hold path alone (XN3 over XN5, gates at vdd, 1 uA) | 7.82 mV, so 3.9 kOhm a device | `.op` deck below |
| Y departure, bench | 0.058 mV | `ymin`, `ymax` of `th22_a_data_push` |
| Y departure, 0 uA | 0.032 mV | second simulation |

The Z shift is the hold path's on-resistance times 1 uA to within 1%. Y moves by tens of uV with or
without the test current: at Z = 8 mV the output inverter's nfet is far below threshold, and what remains
is the settling of the 10 ns input edge and the ramp coupled through the Y-Z capacitance.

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
