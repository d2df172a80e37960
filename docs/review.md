# Ignel: review table

One row per finding of "Ignel: design review of the architecture": R1 to R11 (the first
review), R12 to R15 (the second review of the plan; their cases and rules in full in
docs/review-cases.md), R16 to R20 (the review of the slice, macro and proof plan). "Fix" is
where the plan ("Ignel: architecture") now answers it. "Shown by" names the test or run that
shows the fix holds; "open" names the part not built yet and its row on the pending list
(key `ignel:...`).

Built so far: the package, the ordering solver and exhaustive cross-check, the router,
drawing and views for the nine leaves (INV, TH12, TH22, TH23, TH34w2, TH33, TH44, TH22N,
INVX4) at 10 tracks (3.40 um) with nfets 0.63 and pfets 0.64 um, each through drc, lvs, pex, lef, original, abutment and logic in signoff, and the
plug check, the switch-level check of every netlist before it is drawn, the hold benches on
the six gates with hysteresis, the slice spec reader in full (met2 crossings, straps, lanes, the built
leaves' height and rail), the bit slice's netlist and its Icarus runs (one slice, four stacked), the placement
ILP, the bit slice routed by OpenROAD with its supply straps via'd to every rail and the two-bit stack (drc, lvs,
pex, lef and the slice bench at tt, ss and ff in `signoff run signoff/adder.toml`), the metal-only supply check,
the routed block of leaves (simulated in
Icarus and linked in OpenSTA), the Liberty (tt, ss, ff) of the nine leaves and the fill leaves, and
antenna areas in every leaf LEF; `signoff run signoff/leaves.toml` ends SIGNOFF PASS.

| id | finding | fix in the plan | shown by |
|---|---|---|---|
| R1 | Bit slices with the cin and cout registers inside cannot share width, rows and carry x; placement infeasible | Every bit slice holds the same leaves; cin register in a carry-in slice, cout register in the control slice; rows closed by fill leaves; infeasible placement fails naming its constraints (section 6) | the bit slice holds the same 13 leaves for every bit (ignel.slice; tests/test_slice.py: every net and pin the architecture names) and `make slices` places it with the placement ILP at 81 columns, two rows closed by one fill leaf, both stages OPTIMAL (reports/slice.md); tests/test_place.py: 80 columns (one too narrow) is infeasible and names row capacity and the 161 leaf columns, three TH22N in rows of 21 columns name just those three leaves, rows that close only with fill; open: the carry-in and control slices (`ignel:slice:carry-in`, `ignel:slice:control`) |
| R2 | Diffusion break had no width; 0.95 um gate to gate does not fit one 0.46 um boundary | A break is two empty columns, from the rule table, counted in the width objective and in the cross-check (section 4) | tests/test_order.py: break width from the rule table, 2 empty columns, and the column count of an order with a break; reports/order.md: breaks and columns per leaf |
| R3 | Routed block rows left 1-2 site gaps; nwell.2a; kit fill and tap cells 2.72 um high | Own fill leaves of 1, 2, 4 columns (rails, n-well, plugs); rows of the `ignel_ncl` site; no kit tap or fill cell (sections 1, 8) | fill leaves ignel_ncl__fill_1, _2, _4 pass drc, lvs, lef and abutment in `signoff run signoff/leaves.toml` (abutment lays them beside every leaf); the routed block: `signoff run signoff/leaves.toml` check routed passes (block/ncl_bit.v, every leaf used, 81 fill leaves, router violations 0, LVS 340 devices, Magic and KLayout DRC clean; block/README.md) |
| R4 | Proof sampled sums at the input register's ack; `req` never lowered | One four-phase script for bring-up and proof; sample at `done` rising; every wait bounded by a step count (section 7) | open: handshake script, proof bench (`ignel:handshake`, `ignel:proof`) |
| R5 | Dropped-hold fault survives: charge holds the floating node through a level-only bench | Hold bench draws 1 uA from the internal node in each held state, both polarities, 1 us at ss, 100 C; fault entry names only the check it fails (sections 7, 9) | `signoff run signoff/leaves.toml`: benches `hold`, `hold_th44`, `hold_th33_th22n` (benches/hold.py) with 68 spec rows `held_*` (every held state of the six gates with hysteresis, from DATA and from NULL, tt, ss and ff), 5 rows `reset_th22n_*` and the droop rows; the faults `th22_hold_drop` (XN3 deleted), `th33_hold_drop` (XP7 deleted) and `th22n_hold_drop` (XN4 deleted) are each caught by the one held row their entry names (faults check); figures in benches/README.md |
| R6 | Cross-check over device subsets: about 4e9 states for TH34w2, cannot finish | One column model for solver and search; devices paired by gate; Euler bound; iterative deepening; merged devices; about 1.2e7 states (sections 4, 11) | `python -m ignel order --all`: breaks_solver = breaks_enum on the five leaves, TH34w2 search state count in reports/order.md; tests/test_enumerate.py: state limit one below the needed count raises |
| R7 | `rows = 3` puts VPWR on the next slice's VGND | Spec reader rejects odd `rows`, carry x off the 0.46 um grid, fields out of range, naming the field (section 6) | tests/test_spec.py: `ignel.spec` rejects rows = 3 and 5 with "field rows = 3 must be even", a crossing or strap x just off the met2 track grid (0.235 against 0.23), two nets on one x, a width off the column grid, and each field just past its limit, while the values at each limit read; `python -m ignel spec` exits 1 on such a file; `python -m ignel place` with rows = 3 exits 1 naming the field (tests/test_place.py) |
| R8 | One ngspice process per point: 2,900 processes, 217 CPU-min | One process per cell, corner and arc, points stepped with `alterparam` in `.control`; about 45 CPU-min (section 5) | Makefile: one target a run, build/char/CORNER/CELL/RUN.json (an arc or the leakage states), 165 ngspice processes in all (55 a corner, tt, ss and ff); `make -j8 lib` from no run (build/char, build/lib removed, the leaves built, commit 1b7705a): 3 min 22 s on 8 cores, 26.6 CPU-min; signoff arcs check: 471 of 471 items pass |
| R9 | 64 ss cases in one run: about 34 min, over the 30 min run limit; reference not budgeted | 8 runs of 8 cases per corner, each from reset, in parallel; reference budgeted the same (sections 7, 11) | open: proof bench, reference adder (`ignel:proof`, `ignel:reference`) |
| R10 | Six proof runs keeping every vector: about 14 GB | `.save` pins and supply current only, no raw file; runs scheduled by memory (sections 7, 11) | open: proof bench (`ignel:proof`) |
| R11 | One `make lib` per fault: 3 faults x 45 CPU-min | Per-cell Make targets for layout, extraction, Liberty fragment; a fault rebuilds what it touches (sections 5, 10) | Makefile per-cell pattern targets build/gds/%.gds, build/mag/%.mag, build/lef/%.lef, build/extracted/%.spice, build/char/CORNER/CELL/RUN.json and build/lib/%.CORNER.lib; the faults th34w2_weight_swap, th22_hold_drop, th33_hold_drop and th22n_hold_drop rebuild only their leaf (`make build/gds/CELL.gds build/lef/CELL.lef`, or the draw step for the weight swap, which make's check refuses); the faults check of `signoff run signoff/leaves.toml` passes 7 of 7 |
| R12 | Nothing joined the slices' supply rails; extraction joined them by label | VPWR and VGND strap columns in every slice, via'd to each rail, continuous by abutment, the macro's supply pins; macro connectivity judged with joining by label off (section 6) | `signoff run signoff/adder.toml`: the bit slice (two met2 straps, 3 strap vias of 3 cuts on its 3 rails; slices/README.md) and the two-bit stack ignel_add4_bit2 (two slices abutted, the shared VGND rail and its vias the same shapes) pass lvs with VPWR and VGND in no `joined`, so a rail that no strap reaches would be an open; open: the macro, whose supply pins are the straps (`ignel:review2:supply-straps`, `ignel:macro`) |
| R13 | The proof passed an ack that ignores an operand | A case per operand signal arriving last, DATA and NULL, at every corner; a case fails if `ack` switches first; some NULL at `ack` falling (section 7) | open: no proof bench yet (`ignel:review2:ack-last-arrival`, `ignel:proof`) |
| R14 | Identical slices could not carry each bit's completion | Completion lanes shifting one slice's worth of positions a slice; rst, req, ki straight through; every crossing in `carry_x_um`; judged on the macro's LVS (sections 2, 6) | the bit slice's lane ports (ignel.slice: done_a, done_b, done_s into lanes 0-2 at the top, lane k at the bottom to lane k + 3) and the crossings ki, req, rst straight through; `python3 benches/slice_sim.py`: four slices stacked in Icarus, 512 cases with 0 lane mismatches, and 9 cases with one operand held NULL that tell all 13 lanes apart at the top of bit 3 (tests/test_slice_sim.py); `signoff run signoff/adder.toml`: the two-bit stack's lvs matches bit 0's completion outputs in lanes 3-5 at the top edge and bit 1's in lanes 0-2, each net of its own (412 devices, 37 ports); open: the macro's LVS (`ignel:review2:completion-lanes`, `ignel:macro`) |
| R15 | The hold bench visited only some held states | Every state with weighted sum above 0 and below the threshold, entered from DATA and from NULL, test current in each, a held row for each (section 7) | tests/test_hold.py: the held states of each of the six gates, written out in the test from each threshold function and compared with the bench's; `signoff run signoff/leaves.toml`: 68 rows `held_*` met at tt, ss and ff; the fault `th22_hold_drop` fails `held_th22_A_data`, the state the case names (docs/review-cases.md, case 4) |
| R16 | Proof and reference overran the CI budget (about 410 CPU-min against 360) | Reference proof at tt and ss only, 8 cases a corner; budget counted in CPU-minutes and measured per run (sections 8, 9, 11) | open: no proof or reference yet (`ignel:proof`, `ignel:reference`); the CPU-minutes of today's `.ci/run` are in README.md |
| R17 | A cut VGND rail passes LVS and the proof (the substrate joins it) | An own connectivity check on metal only: every rail piece of VPWR and VGND reaches its strap; a planted fault deleting one VGND strap via must fail it (section 6) | `make rails` (in `make test`): `python -m ignel rails` joins li1, mcon, met1, via and met2 only and passes on the routed bit slice and the two-bit stack (every rail piece on its strap, no short); tests/test_rails.py (23 cases on drawn GDS: a deleted VGND via, a cut rail in both orders, a path only through licon and tap, a short, missing or garbled input); the planted fault `vgnd_strap_via` (the VGND strap's via on the bottom rail left out) is caught by that check in signoff's faults check (`signoff run signoff/adder.toml`). Seen since: signoff's own lvs also fails that faulted copy ("the device at (36.57, 0.71) reaches the rest of its net only through the well or substrate", `signoff run signoff/adder.toml --only lvs` on a copy with the patch applied and the slice rebuilt), so the finding's failing case does not pass this signoff's LVS; the metal-only check stays as the plan's |
| R18 | The spec accepted a height the leaves do not have (`row_tracks = 10`, `rail_width_um = 0.34`) | The reader takes `row_tracks` and `rail_width_um` only where they equal the built leaves (section 2) | tests/test_spec.py: the reader reads the built leaves' LEF (SIZE height, met1 rail of VPWR and VGND) and refuses `row_tracks = 11` and `rail_width_um = 0.34`, naming the field and the built value and LEF; a missing or garbled LEF and two LEFs that disagree fail, naming the LEF |
| R19 | Crossing pins sat between the met2 tracks | Every crossing x on a met2 track (0.23 + k x 0.46 um); the reader checks that grid (sections 2, 6) | tests/test_spec.py: every crossing and strap x on the met2 track grid (0.23 + k x 0.46 um, the rule table's [grid]); 0.235 is refused, 0.69 reads; a strap edge 0.005 um closer than m2.2 to a crossing pin or another strap is refused; the committed spec's 18 crossings and 2 straps read; the placed DEF puts each crossing pin at its x (tests/test_place.py) |
| R20 | Registers' held state unchecked | Hold bench on all six gates with hysteresis (TH22N with RST low), and a planted fault dropping a TH22N hold transistor | `signoff run signoff/leaves.toml`: bench `hold_th33_th22n`, rows `held_th22n_*` (RST low) and `reset_th22n_*` met at tt, ss and ff; the planted fault `th22n_hold_drop` (hold-1 nfet XN4 on A deleted) fails `held_th22n_A_data`, the input register's early-NULL state (faults check) |

Sections are those of "Ignel: architecture".
