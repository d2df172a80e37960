<!-- ignel_ncl__th33_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th33_1

Function: threshold 3 over 3 inputs (weights A = 1, B = 1, C = 1): Y rises when the weighted sum reaches 3, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 4.60 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 15.6400 | draw (width x height) |
| nfets | 8 | cells/ignel_ncl__th33_1.spice |
| pfets | 8 | cells/ignel_ncl__th33_1.spice |
| columns | 8 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 76 | route (FEASIBLE) |
| route_vias | 10 | route |
| plugs_vpwr | 9 (sources 3) | `python -m ignel plugs ignel_ncl__th33_1` |
| plugs_vgnd | 9 (sources 3) | `python -m ignel plugs ignel_ncl__th33_1` |

## Layout

![layout of ignel_ncl__th33_1, drawn from its GDS](ignel_ncl__th33_1.svg)

Drawn from build/gds/ignel_ncl__th33_1.gds by `python -m ignel views svg ignel_ncl__th33_1`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| C | input | li1 |
| Y | output | li1 |
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Transistors

| device | model | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN1 | sky130_fd_pr__nfet_01v8 | Z | A | n1 | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | n2 | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n2 | C | VGND | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | A | n3 | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | B | n3 | 0.63 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | Z | C | n3 | 0.63 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | n3 | Y | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p4 | B | p5 | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p5 | C | VPWR | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | A | p6 | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | B | p6 | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | Z | C | p6 | 0.64 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | p6 | Y | VPWR | 0.64 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | Z | XP8 Y\|VPWR | XN8 Y\|VGND |
| 1 | Y | XP7 VPWR\|p6 | XN7 VGND\|n3 |
| 2 | C | XP6 p6\|Z | XN6 n3\|Z |
| 3 | B | XP5 Z\|p6 | XN5 Z\|n3 |
| 4 | A | XP4 p6\|Z | XN4 n3\|Z |
| 5 | A | XP1 Z\|p4 | XN1 Z\|n1 |
| 6 | B | XP2 p4\|p5 | XN2 n1\|n2 |
| 7 | C | XP3 p5\|VPWR | XN3 n2\|VGND |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 4.45 | 0.178 | 0.295 | 4.36 | 0.280 | 0.461 | 4.53 | 0.122 | 0.200 |
| B | 4.66 | 0.183 | 0.313 | 4.57 | 0.288 | 0.481 | 4.73 | 0.125 | 0.215 |
| C | 4.68 | 0.185 | 0.317 | 4.60 | 0.291 | 0.492 | 4.75 | 0.126 | 0.216 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 11.28 | 27.07 | 9.26 | 21.83 | 12.76 | 31.26 |
| B | 10.83 | 28.09 | 8.86 | 22.41 | 12.23 | 32.66 |
| C | 9.52 | 29.43 | 7.86 | 23.70 | 10.68 | 34.04 |
