# Routed block of leaves

`ncl_bit`: one dual-rail NCL full-adder bit of Ignel's leaves, placed and routed by OpenROAD on the leaf
LEFs in rows of the `ignel_ncl` site, gaps closed by Ignel's own fill leaves (no kit tap or fill cell),
for signoff's [routed] check (architecture, section 8).

| file | what | run |
|---|---|---|
| `ncl_bit.v` | structural netlist, leaves only (written directly, no generator) | — |
| `route.tcl` | floorplan, pins, supply grid, placement, fill, global and detailed route, figures | `openroad -no_init -exit block/route.tcl` |
| `figures.tcl` | router violations and wire length read from OpenROAD's reports | sourced by `route.tcl` |
| `merge_gds.py` | `6_final.gds`: the DEF's wires, vias and pins over `build/gds/LEAF.gds` (KLayout) | `python3 block/merge_gds.py` |
| `def_length.py` | a second count of the wire length: the DEF's routed segments summed | `python3 block/def_length.py build/block/6_final.def` |
| `routed_link.py` | `6_final.v` (fill leaves included) compiled by Icarus with `routed_bench.v` and `verilog/ignel_ncl__*.v` and run; linked by OpenSTA (`link.tcl`) against `lib/*.lib` | `make routed-link` |
| `routed_bench.v` | Icarus bench of `6_final.v`: reset, then a DATA and a NULL wave for each of the 8 operand cases (written directly, no generator) | run by `routed_link.py` |
| `link.tcl` | OpenSTA: read the libraries, `link_design ncl_bit`, count instances, fill instances and, per library, instances it lacks | run by `routed_link.py` |
| `test_*.py` | pytest of `figures.tcl`, `merge_gds.py`, `def_length.py` and `routed_link.py` | `python -m pytest -q block` |

Outputs in `build/block/`: `6_final.odb`, `6_final.def`, `6_final.v`, `6_final.gds` (top cell `ncl_bit`,
pins labelled on met3 and met4 in the top cell), `5_route_drc.rpt`, `wire_length.txt`, `figures.txt`.

## Circuit

| part | leaves | count |
|---|---|---|
| input register (a, b, ci; Ki from the output register's Ko) | TH22N | 6 |
| carry | TH23 | 2 |
| sum (opposite carry rail weighted 2) | TH34w2 | 2 |
| output register (s, co; Ki = `req`) | TH22N | 4 |
| completion per dual-rail signal | TH12 | 5 |
| completion trees: input register, output register, whole bit (`done`) | TH33, TH22, TH44 | 3 |
| `ack` driver (Ko of the input register); Ko of the output register | INVX4, INV | 2 |

Ports: `a0 a1 b0 b1 ci0 ci1 req rst` in, `s0 s1 co0 co1 ack done` out; supply `VPWR`, `VGND`.

## Floorplan and supply

| item | value |
|---|---|
| die | 40.48 x 34.00 um |
| core | 31.28 x 27.20 um: 8 rows of 3.40 um (10 tracks; every second one flipped), 68 columns of 0.46 um |
| core area | 850.82 um2 |
| leaf area | 422.28 um2 (24 leaves, LEF sizes) |
| utilisation | 49.6% |
| signal pins | met2/met3 on the die edge (`place_pins`) |
| supply | met1 follow-pins over the leaves' rails, met4 straps 1.20 um wide, pitch 11.04 um, via stacks met1-met4; the straps are the `VPWR`/`VGND` pins; `check_power_grid` on each net |
| routing | met1 .. met3 (li1 pins through mcon), met4 left to the straps; `detailed_route -or_seed 42 -droute_end_iter 64` |
| fill | `filler_placement` with `ignel_ncl__fill_4`, `_2`, `_1` |

Utilisation is the floorplan's (`IFP-0104 Effective utilization: 0.496`, `openroad -no_init -exit block/route.tcl`).

## Run

Figures of `make routed` (`openroad -no_init -exit block/route.tcl`, then `block/merge_gds.py`), from
`build/block/figures.txt`, and of `signoff run signoff/leaves.toml --only routed -v`:

| figure | value |
|---|---|
| leaves, fill leaves | 24, 81 |
| wire length | 762.1 um (OpenROAD); 766.4 um summed from the DEF's NETS by `python3 block/def_length.py build/block/6_final.def`, 0.6% apart |
| router violations | 0 |
| route and merge | 12.9 s on one core (`make routed`, timed by /usr/bin/time) |
| signoff routed: uses | every leaf, as now drawn |
| signoff routed: lvs | 340 devices match |
| signoff routed: drc (Magic, KLayout) | no violation |

An earlier run stopped in the detailed router's pin access (DRT-0073 on TH12's B and TH22N's RST, whose
li1 pins lay under in-cell met1 of other nets), and a trial on a substituted netlist showed KLayout's
ct.1_b where the router's mcon met a leaf's own. The route step now gives every signal pin a met1
landing of its own (a via and one met1 step), and the leaf LEFs carry their mcon cuts as OBS.

## Netlist in Icarus and OpenSTA

`make routed-link` (`python3 block/routed_link.py`): `build/block/6_final.v` as OpenROAD wrote it, its 81 fill
instances included, against the committed views. Figures (`build/block/link.txt`):

| figure | value |
|---|---|
| routed_instances, routed_fill_instances (counted in the Verilog text) | 105, 81 |
| bench_waves, bench_mismatches (Icarus: s, co, done and ack after each wave) | 17, 0 |
| sta_instances, sta_fill_instances (OpenSTA after `link_design`) | 105, 81 |
| sta_unlinked_ignel_ncl__tt, sta_unlinked_ignel_ncl__ss, sta_unlinked_ignel_ncl__ff | 0, 0, 0 |

It fails on a missing tool or file, any warning or error of iverilog, vvp or OpenSTA (a master missing from the
first library is OpenSTA's Warning 198, a black box), a bench mismatch, an instance count apart from the Verilog
text's, or an instance whose master a library lacks. Icarus runs with `-Wall -Wno-timescale`: OpenROAD writes no
`` `timescale `` in `6_final.v`.
