# Ignel

Ignel draws a pitch-matched dual-rail NULL Convention Logic (NCL) adder macro for sky130A
from its own leaf cells: static threshold gates whose transistor order, in-cell wiring and
placement come from solvers. This release holds the leaf flow, the nine leaves of the specification, and the
bit slice placed by the placement ILP, routed by OpenROAD and signed off alone and as a two-bit stack;
everything the plan holds that is not built yet is listed in `signoff/pending`.

| leaf | function | size (um) | area (um2) | breaks | columns | delay tt (ns) | delay ss (ns) | energy tt (fJ) |
|---|---|---|---|---|---|---|---|---|
| `ignel_ncl__inv_1` | Y = !A | 1.38 x 3.40 | 4.69 | 0 | 1 | 0.045 | 0.059 | 5.24 |
| `ignel_ncl__th12_1` | TH12: Y = A or B | 2.30 x 3.40 | 7.82 | 0 | 3 | 0.141 | 0.207 | 21.72 |
| `ignel_ncl__th22_1` | TH22 (C-element): rises at A and B, falls at neither, holds otherwise | 4.60 x 3.40 | 15.64 | 1 | 8 | 0.225 | 0.341 | 39.18 |
| `ignel_ncl__th23_1` | TH23: rises at two of A, B, C, falls at none, holds otherwise | 6.44 x 3.40 | 21.90 | 1 | 12 | 0.355 | 0.550 | 51.78 |
| `ignel_ncl__th34w2_1` | TH34w2: A weighs 2; rises at weight 3, falls at none, holds otherwise | 7.82 x 3.40 | 26.59 | 1 | 15 | 0.528 | 0.827 | 64.36 |
| `ignel_ncl__th33_1` | TH33: rises at A, B and C, falls at none, holds otherwise | 4.60 x 3.40 | 15.64 | 0 | 8 | 0.317 | 0.492 | 38.96 |
| `ignel_ncl__th44_1` | TH44: rises at all four inputs, falls at none, holds otherwise | 6.44 x 3.40 | 21.90 | 1 | 12 | 0.530 | 0.836 | 50.08 |
| `ignel_ncl__th22n_1` | TH22 with RST: RST high forces Y to 0 (NULL) | 6.44 x 3.40 | 21.90 | 2 | 12 | 0.259 | 0.403 | 66.74 |
| `ignel_ncl__inv_4` | Y = !A, four fingers (the ack driver) | 2.76 x 3.40 | 9.38 | 0 | 4 | 0.042 | 0.054 | 15.84 |
| `ignel_ncl__fill_1`, `_2`, `_4` | fill: rails, n-well, plugs where there is room | 0.46, 0.92, 1.84 x 3.40 | 1.56, 3.13, 6.26 | | | | | |

Figures from `reports/leaves.md` (`make reports`: `python -m ignel views table --out .`, from the committed LEF
and the Liberty of `make -j8 lib`, ff there too): delay is the slowest arc to Y at 0.03 ns input slew and 2 fF (8 fF for inv_4)
load, energy the largest internal energy of one input's rise plus fall of Y there (the load's C vdd^2 left out).

`signoff run signoff/adder.toml` ends SIGNOFF PASS on the bit slice and the two-bit stack (the macro, not built,
has no layout and is a row of `signoff/pending`). `signoff run signoff/leaves.toml` ends SIGNOFF PASS: the nine leaves pass drc, lvs, pex, lef,
original, abutment, logic, liberty, arcs and rebuilt (the fill leaves: drc, lvs, pex, lef, abutment,
liberty and rebuilt; logic and arcs find no output to simulate). The hold benches (`benches/hold.py`,
figures in `benches/README.md`) hold every held state of the six gates with hysteresis (TH22, TH23,
TH34w2, TH33, TH44, TH22N) under 1 uA on the internal node at tt, ss and ff, and TH22N's RST pulls Y to
NULL from each held state and from DATA. Every netlist is checked against its threshold function at
switch level before it is drawn (`python -m ignel threshold --check`). A full-adder bit of the leaves
(block/ncl_bit.v), placed and routed by OpenROAD with the fill leaves in the gaps, passes the routed
check (block/README.md), simulates in Icarus and links in OpenSTA (`make routed-link`); the seven
planted faults of `signoff/leaves.toml` are caught. The Liberty (tt, ss and the project's ff; the
fill leaves as area and supply pins) is in `lib/` (method and cross-checks in `lib/README.md`); every
leaf LEF carries antenna gate and diffusion areas. The library is not released: the routed slices, the macro, the proof and
the reference adder of the plan are still rows of `signoff/pending`.
Sizes are the LEF `SIZE` lines (`make views`), the same as signoff's `area_um2` figures of `signoff run
signoff/leaves.toml`; breaks and columns are from `python -m ignel order --all` (reports/order.md).

## Tools this project needs

- **`signoff`**, the sign-off command of this machine. It judges DRC (the kit's KLayout deck and
  Magic's full rules), LVS (Magic and Netgen), extraction, LEF, originality and abutment; it builds
  nothing. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
  stands in `signoff/pending` with its reason; it is not a sign-off.
- Every tool that `make -j"$(nproc)" test` runs, directly or through `signoff`; `.ci/run` checks
  each is on the PATH before it starts, and fails naming the one that is not:

  | tool | run by |
  |---|---|
  | GNU make, patch, tclsh | the Makefile; planted faults (patch -p1); block/test_figures.py |
  | Python 3.11, pip | the package, pytest (`python3 -m pip install -e .` in `.ci/run`) |
  | Magic | `build/mag/X.mag`; signoff drc, lvs, pex |
  | Netgen | signoff lvs |
  | KLayout | signoff drc (the kit's deck); the plug check and the GDS merge (klayout module) |
  | ngspice | `make lib` (ignel.char), the hold bench; signoff logic, arcs, spec |
  | Icarus Verilog (iverilog, vvp) | tests/test_verilog.py; signoff logic |
  | OpenROAD | `make routed` (block/route.tcl); `make slices` (slices/route.tcl); signoff routed |
  | OpenSTA (sta), Yosys | signoff liberty |
  | the sky130A kit under `$PDK_ROOT` | every step that reads the kit's rules, models or Magic tech file |

- Python 3.11 with the pinned packages of `pyproject.toml` (OR-Tools CP-SAT, networkx, gdstk,
  klayout, pytest): `python3 -m pip install -e .`

## Use

    make            # every view, into build/: GDS, .mag, LEF, CDL, Verilog, reports
    make views      # copy the built LEF, CDL, Verilog, datasheets and their SVG drawings into lef/, cdl/,
                    # verilog/, datasheets/ (committed)
    make -j"$(nproc)" test   # pytest, the plug check, the order cross-check, signoff on each
                             # configuration, the open items of signoff/pending, then a summary
                             # (tests passed, each verdict, open items) from build/test/
    make routed     # the routed block of leaves (block/: OpenROAD on the leaf LEFs, fill leaves)
    make routed-link   # its netlist simulated in Icarus and linked by OpenSTA with the Liberty
    make -j8 lib    # characterise the leaves (one ngspice process a cell, corner and arc) into lib/
    make build/gds/ignel_ncl__th22_1.gds   # one leaf (each leaf has its own targets)
    make reports    # reports/order.md, route.md, leaves.md (the leaf table above) and slice.md
    make -j8 height # the height study, reports/height.md (slow: not part of make or make test)
    make -j8 sizing # the sizing study, reports/sizing.md (slow: not part of make or make test)
    make slices     # the bit slice: netlist views, placement ILP, placed DEF and GDS (signoff drc of the
                    # placed GDS), the routed slice (OpenROAD), its GDS, .mag and LEF, the two-bit stack,
                    # the LVS schematics, build/slices/slice.md (make reports copies it to reports/slice.md)
    make rails      # the metal-only supply check on the routed slice and the two-bit stack
    python3 benches/slice_sim.py   # the bit slice and four stacked in Icarus (after make slices)

`make -j"$(nproc)" test` is the test command; `.ci/run` calls it as written here.

## CI time

`.ci/run` from nothing: a fresh clone beside the lock folder, an empty `HOME`, `CI=true`, timed by
`/usr/bin/time -v env HOME=$(mktemp -d) CI=true bash .ci/run` (2 cores: the same under `taskset -c 0,1`, so
`make -j2`).

| commit | cores | wall time | CPU time (user + sys) | peak memory of one process | result |
|---|---|---|---|---|---|
| 1d193d5 (the routed and signed-off bit slice, the two-bit stack) | 8 | 18 min 39 s | 4,481 s (75 CPU-min) | 1.18 GB | exit 0, pytest 1215 passed, SIGNOFF PASS (leaves and adder) |
| 8d98956 (the placed bit slice) | 8 | 11 min 39 s | 3,279 s (55 CPU-min) | 1.18 GB | exit 0, pytest 1032 passed, SIGNOFF PASS |
| 1b7705a (the leaves at 10 tracks) | 8 | 12 min 56 s | 3,732 s (62 CPU-min) | 1.18 GB | exit 0, pytest 893 passed, SIGNOFF PASS |
| 1b7705a | 2 | 26 min 53 s | 3,022 s (50 CPU-min) | 1.18 GB | exit 0, pytest 893 passed, SIGNOFF PASS |

The 2-core run was not repeated at 8d98956 or 1d193d5; the 1d193d5 run shared its first half-minute with another
clone's run, stopped then. Later commits change comments and docs only. Budget (Ignel: architecture, section 11): 45 min on 8 cores, under 110 min on 2. The 8-core run spends
more CPU time than the 2-core one on the same work (more processes at once on shared cores).

## The flow

    cells/X.spice --netlist--> transistor graphs --order--> columns and diffusion breaks
      --route--> li1/met1/mcon on the track grid --draw--> build/gds/X.gds --magic--> build/mag/X.mag
      --views--> lef/X.lef, cdl/X.cdl, verilog/X.v

| step | module | command | output |
|---|---|---|---|
| threshold | `ignel.threshold`, `ignel.switch` | `python -m ignel threshold --all`; `--check` (run by make before each draw) | `cells/*.spice`; the switch-level check of each against its threshold function |
| order | `ignel.order`, `ignel.enumerate` | `python -m ignel order --all --report reports/order.md` | `reports/order.md` |
| route | `ignel.route` | `python -m ignel route --report reports/route.md CELL ...` | `reports/route.md` |
| draw | `ignel.draw` | `python -m ignel draw CELL` | `build/gds/CELL.gds`, `build/plan/CELL.json` |
| views | `ignel.views` | `python -m ignel views {lef,cdl,verilog,site,datasheet,svg} CELL`; `views liberty --merge --corner C` | `build/{lef,cdl,verilog,datasheets}/`, `build/lib/ignel_ncl__C.lib` |
| spec | `ignel.spec` | `python -m ignel spec specs/add4.toml` | the slice spec, checked field by field |
| char | `ignel.char` | `make -j8 lib` | `build/lib/`, `lib/ignel_ncl__{tt,ss,ff}.lib` |
| plugs | `ignel.plugs` | `python -m ignel plugs CELL` | one line per rail: tap licons under it against the sources tied to it |
| hold benches | `benches/hold.py` | run by signoff as the benches `hold`, `hold_th44`, `hold_th33_th22n` | `held_*`, `reset_th22n_*`, `worst_droop_mv`, `worst_reset_droop_mv` |
| leaf table | `ignel.views` | `python -m ignel views table --out .` (`make reports`) | `reports/leaves.md`: size, columns, breaks, delay and energy of each leaf at each corner |
| height study | `ignel.route` | `make -j8 height` (one `python -m ignel route --study 12,11,10,9 --json ...` a leaf) | `reports/height.md` |
| sizing study | `benches/sizing.py` | `make -j8 sizing` (draw, extract and characterise TH23, TH34w2, TH22N at each sizing of `ignel.threshold`) | `reports/sizing.md` |
| width-step probe | `benches/width_step.py` | `python3 benches/width_step.py` | poly.4 and poly.7 flags of a diffusion whose width steps between two gates |
| slice | `ignel.slice` | `python -m ignel slice --out build` (`make slice-views`) | `build/verilog/ignel_add4_bit.v`, `build/cdl/ignel_add4_bit.cdl`: the bit slice's leaf instances |
| place | `ignel.place` | `python -m ignel place --out build/slices/ignel_add4_bit.place.json`; `--report` | the placement (row, column, orientation of each leaf and fill leaf); `build/slices/slice.md` |
| placed views | `ignel.views.placed` | `python -m ignel views placed --placement ...` (`make slices`) | `build/slices/ignel_add4_bit.def` (leaves FIXED, crossing pins at their x), `ignel_add4_bit.placed.gds`, `placed.toml` (signoff drc of the placed GDS) |
| slice sim | `benches/slice_sim.py` | `python3 benches/slice_sim.py` | the slice's 8 cases and four slices' 512, DATA then NULL, against a Python reference (`name = value` figures) |
| slice route | `slices/route.tcl` | `openroad -no_init -exit slices/route.tcl` (`make slices`) | `build/slices/ignel_add4_bit.routed.def`, `route_figures.txt`; `block/merge_gds.py` then writes `build/slices/ignel_add4_bit.gds` |
| block LEF | `ignel.views.block_lef` | `python -m ignel views blocklef --gds GDS` | `build/lef/ignel_add4_bit.lef` (CLASS BLOCK: pins, OBS) |
| stack | `ignel.slice`, `ignel.views.stack` | `python -m ignel views stack-gds`, `stack-lef`; `python -m ignel slice --schematic` | `build/slices/ignel_add4_bit2.gds`, `build/lef/ignel_add4_bit2.lef`, `build/lvs/CELL.spice` |
| rails | `ignel.rails` | `python -m ignel rails GDS --cell TOP` (`make rails`) | every VPWR and VGND rail piece on its strap through li1, mcon, met1, via, met2 alone (finding R17) |
| slice bench | `benches/slice_bench.py` | run by signoff as the bench `slice` (signoff/adder.toml) | `cases`, `mismatches`, `sum_delay_ns`, `carry_delay_ns` on the extracted slice at tt, ss, ff |

Rules come from `rules/sky130A.toml` of the folder a command runs in, keyed by the kit's rule
names; every rule in the table is read by the code (a test records them). Values typed in the code: the
rail width of `ignel.draw` (0.48 um, which the slice spec reader checks against the built LEFs), the 5 nm grid
of `ignel.rules.nm` and the kit's tap distance bar of `ignel.spec` (15 um). The
command line is `python -m ignel --help`; bad input (a netlist, the rule table, `PDK_ROOT`) stops with
one line naming the file and line or rule, exit 1, and nothing written.

## Leaf frame and sizing

The leaves are 10 tracks of 0.34 um (3.40 um) high, the rule table's `row_tracks`, at 0.46 um columns.
The diffusion rows lie next to their taps (difftap.3); a diffusion contact sits li.5 from its track toward
its rail, so its li1 pad keeps other nets off the track toward the rail only, and a poly contact's li1 pad
runs along its track (0.33 x 0.17 um), keeping off nothing above or below; li1 runs along the tracks at the
price it runs across them, met1 at three times that. Poly contacts take the tracks that keep licon.14 from
the n row and licon.9 + psd.5a from the p row: 4, 5 and 6 at 10 tracks.

| figure | 12 tracks | 11 | 10 | 9 | run |
|---|---|---|---|---|---|
| leaves routed (of 9), nfets 0.63 and pfets 0.64 um | 9 | 9 | 9 | 1 | `make -j8 height` (reports/height.md) |
| poly contact tracks | 4-8 | 4-7 | 4-6 | 4-5 | the same |

Every leaf takes one width a row: nfets 0.63 um and pfets 0.64 um (`wide_10` of `ignel.threshold`),
the sizing with the least delay x area x energy of TH23, TH34w2 and TH22N at tt and within 0.3% of the
least at ss, extracted, against today's widths at 12 and 10 tracks and the widest rows that fit 10 and 11 tracks
(`make -j8 sizing`, reports/sizing.md, with its hand calculation). A row with two widths is not drawn: at
the 0.46 um column pitch a width step inside a diffusion breaks poly.4 or poly.7 (`python3
benches/width_step.py`), so the schematic study's mixed sizing (set 0.63, reset 1.00, hold 0.42 um) stays a
row of `signoff/pending` with the rest of the density step not built.

## Bit slice

`ignel_add4_bit`, one dual-rail bit (Ignel: architecture, section 6), the same cell for every bit: the input
register (TH22N on a0 a1 b0 b1, Ki = `ki`), the carry (TH23 a rail), the sum (TH34w2 a rail, the opposite carry
rail on A), the output register (TH22N on s0 s1, Ki = `req`) and a TH12 on a, b and s. Its netlist is written by
`ignel.slice` (`cdl/ignel_add4_bit.cdl`, `verilog/ignel_add4_bit.v`); the placement ILP of `ignel.place` puts
each leaf in a row and a column; OpenROAD routes it on that fixed placement (`slices/route.tcl`, method and
figures in slices/README.md), with met2 supply straps via'd to every rail. `signoff run signoff/adder.toml` judges
the slice and the two-bit stack `ignel_add4_bit2` (two slices abutted, no filler); the macro is a row of
`signoff/pending`.

Crossings (the slice spec, `specs/add4.toml`, each x on a sky130hd met2 track, 0.23 + k x 0.46 um): the carry
`c0`, `c1` (carry in at the bottom edge, carry out at the top), `ki`, `req`, `rst` straight through, and 13
completion lanes (3 x bits + 1): the slice's three TH12 outputs leave in lanes 0-2 at the top, and lane k at the
bottom leaves in lane k + 3 at the top. The spec reader refuses an x off that grid, two met2 shapes on the edge
closer than m2.2, a crossing or strap outside the width, a lane count other than 3 x bits + 1, and a `row_tracks`
or `rail_width_um` other than the built leaves' (their LEF), naming the field (tests/test_spec.py).

| figure | value | run |
|---|---|---|
| leaves | 13: TH22N 6, TH23 2, TH34w2 2, TH12 3 (161 columns) | `python -m ignel slice` |
| rows | 2, the upper one flipped: VGND at both edges, VPWR shared in the middle | `make slices` (reports/slice.md) |
| size | 37.26 x 6.80 um, 81 columns: the least width that closes the two rows | the same |
| fill | one `ignel_ncl__fill_1` (1 column) | the same |
| leaf utilisation | 99.4% (leaf area 251.80 of 253.37 um2), before and after routing (the router adds no area) | the same |
| crossing distance | 1.295 um: lane0's x to comp_a's Y, every other crossing x inside its net's leaf pins | the same |
| half-perimeter wire length | 406.155 um, edge pins counted (81.8 um of it the ten lanes' fixed runs) | the same |
| CP-SAT | both stages OPTIMAL (one worker, random_seed 7, max_deterministic_time 20) | the same |
| second count | width, height, leaf area, fill, crossing distance and wire length counted again from the DEF: equal | the same |
| drc of the placed GDS | no violation (signoff drc: Magic full rules and the kit's KLayout deck) | `signoff run build/slices/placed.toml --only drc` (in `make slices`) |
| Icarus, one slice | 8 cases, DATA then NULL, 0 mismatches, 0 lane mismatches | `python3 benches/slice_sim.py` |
| Icarus, four stacked | 512 cases of 4-bit words and 9 cases with one operand held NULL: 0 mismatches, 13 lanes told apart | the same |

Routed and signed off (`make -j8 test` at commit 50c4d13, in a worktree with a copy of the built folder; figures from
`build/slices/route_figures.txt`, `route_check.txt` and `build/signoff/adder/report.json`):

| figure | value | run |
|---|---|---|
| size | 37.26 x 6.80 um (the placement's; signoff's area_um2 272.0 counts the rails and strap vias reaching 0.24 um past the top and bottom edges) | `make slices`; `signoff run signoff/adder.toml` |
| leaves, fill columns | 13, 1 | `make slices` (reports/slice.md) |
| leaf utilisation | 99.4% of the slice's 253.37 um2 | the same |
| router violations | 0 (detailed_route, `-or_seed 42`, at most 64 iterations) | `openroad -no_init -exit slices/route.tcl` |
| wire length | 516.87 um (met1 85.36, met2 223.04, met3 208.47); 521.87 um counted again from the routed DEF | the same; `python3 slices/figures.py ...` |
| vias | 110 signal vias, 3 strap vias of 3 cuts (VGND at y 0 and 6.80 um, VPWR at 3.40 um) | the same |
| wiring capacitance | 177.1 fF (slice), 352.3 fF (two-bit stack) | signoff pex |
| lvs | slice 206 devices, 28 ports; two-bit stack 412 devices, 37 ports; VPWR and VGND in no `joined` | signoff lvs |
| drc, lef | no violation; pins and OBS cover all metal, on both cells | signoff drc, lef |
| supply on metal alone | every rail piece on its strap, no short, on the slice and the stack | `make rails` |
| bench on the extracted slice | 8 cases, 0 mismatches at tt, ss and ff; sum 1.351 / 2.070 / 0.940 ns, carry 0.717 / 1.093 / 0.503 ns (tt / ss / ff), with ideal operand and carry-in edges of 0.06 ns and nothing on the sum and carry-out rails beyond the slice's own leaves, so a carry-out that drives the next bit is slower | signoff bench `slice` (benches/slice_bench.py) |
| planted faults | slice_shift (comp_a one column left) fails drc; vgnd_strap_via (a VGND strap via left out) fails the supply check | signoff faults |

## Repository

    cells/ rules/                      inputs (cells/ written by ignel.threshold)
    ignel/                             the package, one module a step
    lef/ cdl/ verilog/ datasheets/     committed views, one a leaf, and the bit slice's CDL and Verilog
                                       (generated; headers say by what)
    lib/                               Liberty tt, ss and ff (generated by `make lib`)
    reports/                           order, route, leaf table, height, sizing and slice reports (generated)
    specs/                             the slice spec (add4.toml)
    magic/                             Magic Tcl
    benches/                           ngspice benches run by signoff (hold); the sizing study and width-step probe;
                                       the bit slice's Icarus benches (slice_sim.py, slice_tb.v, stack4_tb.v)
    block/                             the routed block of leaves (netlist, OpenROAD Tcl, GDS merge)
    slices/                            the bit slice's routing (OpenROAD Tcl, figures; slices/README.md)
    signoff/                           configurations, the locked limits, the open items (pending)
    docs/review.md                     the design review's findings and what shows each fixed
    docs/review-cases.md               cases of the second review of the plan (R12 to R15)
    tests/                             pytest; tests/faults/*.patch are planted faults
