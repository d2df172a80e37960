# The bit slice routed

`ignel_add4_bit` (Ignel: architecture, section 6) routed by OpenROAD on the fixed placement of `ignel.place`: every
leaf FIXED, the crossing pins FIXED at their x on met2 on the top and bottom edges, the operand and sum pins on the
side edges, the met2 supply straps via'd to every met1 rail. `make slices` builds every view below.

| file | what | run |
|---|---|---|
| `route.tcl` | the placed DEF routed: tracks, the global router's gcell, global and detailed route, figures | `openroad -no_init -exit slices/route.tcl` |
| `figures.tcl` | wire length by layer and signal vias summed from `report_wire_length -verbose` | sourced by `route.tcl` |
| `figures.py` | `route_figures.txt` read back, and counted again from the routed DEF | `python3 slices/figures.py build/slices/route_figures.txt build/slices/ignel_add4_bit.routed.def` |

Tests: `tests/test_slice_route.py` (strap vias, keep-outs, labels, both figure readers), `tests/test_block_lef.py`,
`block/test_merge_gds.py`.

## Flow

| view | made by | Make target |
|---|---|---|
| placed DEF: leaves, pins, strap vias, edge keep-outs | `python -m ignel views placed` | `build/slices/ignel_add4_bit.def` |
| routed DEF and ODB, `route_figures.txt` | `openroad -no_init -exit slices/route.tcl` (exit 1 on any router violation, before writing) | `build/slices/ignel_add4_bit.routed.def` |
| second count of the figures | `python3 slices/figures.py ...` | `build/slices/route_check.txt` |
| GDS, top cell `ignel_add4_bit` | `python3 block/merge_gds.py --def build/slices/ignel_add4_bit.routed.def --supply-pins met2` | `build/slices/ignel_add4_bit.gds` |
| .mag | Magic, `magic/mag.tcl` (as the leaves) | `build/mag/ignel_add4_bit.mag` |
| LEF, CLASS BLOCK | `python -m ignel views blocklef` (from the GDS); `make views` copies it to `lef/` | `build/lef/ignel_add4_bit.lef` |
| sign-off: drc, lvs, pex, lef of the slice and the two-bit stack | `signoff run signoff/adder.toml` (in `make test`) | `build/signoff/adder/` |

## Strap vias (finding R12)

The rails lie at y = k x 3.40 um (k = 0 .. rows), VGND at even k, VPWR at odd k, each 0.48 um of met1 centred on
its y. Each strap has a via on every rail of its net, defined in the DEF's VIAS section from the rule table:

| item | value | rule |
|---|---|---|
| cut | 0.15 x 0.15 um, 0.17 um apart (pitch 0.32 um) | via.1a, via.2 |
| cuts across a 1.20 um strap | 3 (0.79 um of cuts + 2 x 0.055 = 0.90 um; 4 would need 1.22 um) | m2.4 |
| cuts along a 0.48 um rail | 1 (2 would need 0.58 um) | via.4a |
| met1 of the via | 0.96 x 0.26 um (0.085 um beyond the cuts across, 0.055 along), inside the rail | via.5a, via.4a |
| met2 of the via | 1.20 x 0.32 um (the strap's width; 0.085 um beyond the cuts along the strap) | m2.5 |
| vias of the two-row slice | VGND 2 (y 0 and 6.80 um), VPWR 1 (y 3.40 um): 3 vias, 9 cuts | |

A via on an edge rail is centred on the slice edge: its met2 reaches 0.16 um past it, and the slice that abuts
there draws the same shapes. The straps run the full height (met2 SPECIALNETS, 0 to 6.80 um).

## Edge keep-outs

In a first run the detailed router drew met2 along the top and bottom edges (for example x 4.30 to 4.90 um at
y 0 to 0.14 um, beside the ki pin), where the abutting slice's wires would short or break m2.2. The placed DEF
therefore holds BLOCKAGES: no met2 within m2.2 / 2 = 0.07 um of the top and bottom edges but over the crossing pins
and the straps, and no met3 within m3.2 / 2 = 0.15 um. Two slices stacked then keep m2.2 and m3.2 between their
wires; the crossing pins and straps of the two meet exactly.

## The global router's gcell

OpenROAD sizes the global router's gcell as 15 times the middle one of the met1, met2 and met3 track pitches
(`dbBlock::getGCellTileSize`; no command sets it): 15 x 0.46 = 6.90 um on sky130hd's tracks, taller than the
6.80 um slice. The global router saw one gcell row: no met2 edge at all (0 met2 resources) and every net's horizontal
run in the one row's met1 and met3 edges (overflow 2 on met3; `global_route` failed with GRT-0116).

`route.tcl` gives the global router alone met1 and met3 tracks k times finer (0.17 um: k = 2 and 4), so the middle
pitch is 0.17 um and the gcell 2.55 um (14 x 2 gcells), with a layer adjustment of 1 - 1/k on each so that a gcell
edge keeps the capacity of the real tracks. The real tracks are laid again before the detailed router, which routes
on them. The edge keep-outs are held back from the global router and laid again with the tracks: the global router
counts a blockage against every track of each gcell edge it touches, so the 0.07 um met2 band took all met2
capacity (0 met2 resources, overflow on met2 and met3).

Global router resources with the 2.55 um gcell (`openroad -no_init -exit slices/route.tcl`, `build/slices/route.log`):

| layer | resources (fine tracks) | derated (real tracks) | demand | overflow |
|---|---|---|---|---|
| met1 | 223 | 107 | 73 | 0 |
| met2 | 75 | 75 | 37 | 0 |
| met3 | 494 | 117 | 49 | 0 |

## Figures

`make slices` (`openroad -no_init -exit slices/route.tcl`, one thread, `-or_seed 42 -droute_end_iter 64`), from
`build/slices/route_figures.txt`, and the second count of `python3 slices/figures.py` from the routed DEF:

| figure | route.tcl | counted from the DEF |
|---|---|---|
| router violations | 0 (at the detailed router's 27th iteration of 64) | |
| signal nets | 32 | 32 |
| wire length | 516.87 um | 521.87 um |
| met1 | 85.36 um | 87.95 um |
| met2 | 223.04 um | 225.77 um |
| met3 | 208.47 um | 208.15 um |
| signal vias | 110 (li1-met1 5, met1-met2 60, met2-met3 45) | 110 |
| strap vias | 3 | 3 |
| route time | 164.5 s wall, 163.9 s CPU, 511 MB (one core) | `/usr/bin/time openroad -no_init -exit slices/route.tcl` |

OpenROAD's length of a net falls short of the DEF's centre lines by half a wire width at some segment ends (net a0:
0.07 um on each of met1 and met2), so the two counts of met1, the layer of the shortest segments, are 2.9% apart;
`figures.py` fails beyond 5%. Two runs gave the same routed DEF, byte for byte.

| check | verdict | run |
|---|---|---|
| signoff drc of the routed GDS (Magic full rules, the kit's KLayout deck) | no violation | `signoff run build/slices/routed.toml --only drc -v` (a throwaway configuration of that run, since replaced by `signoff/adder.toml`) |
