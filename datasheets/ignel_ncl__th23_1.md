<!-- ignel_ncl__th23_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th23_1

Function: threshold 2 over 3 inputs (weights A = 1, B = 1, C = 1): Y rises when the weighted sum reaches 2, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 6.44 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 21.8960 | draw (width x height) |
| nfets | 10 | cells/ignel_ncl__th23_1.spice |
| pfets | 10 | cells/ignel_ncl__th23_1.spice |
| columns | 12 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 1 | order |
| route_wire_steps | 136 | route (FEASIBLE) |
| route_vias | 16 | route |
| plugs_vpwr | 13 (sources 3) | `python -m ignel plugs ignel_ncl__th23_1` |
| plugs_vgnd | 13 (sources 5) | `python -m ignel plugs ignel_ncl__th23_1` |

## Layout

![layout of ignel_ncl__th23_1, drawn from its GDS](ignel_ncl__th23_1.svg)

Drawn from build/gds/ignel_ncl__th23_1.gds by `python -m ignel views svg ignel_ncl__th23_1`; 100 px a um, coordinates on the 5 nm grid.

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
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | VGND | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n1 | C | VGND | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | B | n2 | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | n2 | C | VGND | 0.63 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | Z | A | n3 | 0.63 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | Z | B | n3 | 0.63 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Z | C | n3 | 0.63 | 0.15 |
| XN9 | sky130_fd_pr__nfet_01v8 | n3 | Y | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p4 | B | p5 | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p5 | C | VPWR | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | A | p7 | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | B | p8 | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | p8 | C | p7 | 0.64 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | p7 | B | p6 | 0.64 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | p7 | C | p6 | 0.64 | 0.15 |
| XP9 | sky130_fd_pr__pfet_01v8 | p6 | Y | VPWR | 0.64 | 0.15 |
| XP10 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN10 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | Z | XP10 VPWR\|Y | XN10 VGND\|Y |
| 1 | (diffusion break) | - | - |
| 2 | (diffusion break) | - | - |
| 3 | A | XP1 Z\|p4 | XN6 Z\|n3 |
| 4 | B | XP2 p4\|p5 | XN7 n3\|Z |
| 5 | C | XP3 p5\|VPWR | XN8 Z\|n3 |
| 6 | Y | XP9 VPWR\|p6 | XN9 n3\|VGND |
| 7 | C | XP8 p6\|p7 | XN3 VGND\|n1 |
| 8 | A | XP4 p7\|Z | XN1 n1\|Z |
| 9 | B | XP5 Z\|p8 | XN4 Z\|n2 |
| 10 | C | XP6 p8\|p7 | XN5 n2\|VGND |
| 11 | B | XP7 p7\|p6 | XN2 VGND\|n1 |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 4.97 | 0.162 | 0.322 | 4.89 | 0.248 | 0.501 | 5.05 | 0.113 | 0.219 |
| B | 7.03 | 0.178 | 0.355 | 6.90 | 0.277 | 0.550 | 7.14 | 0.123 | 0.242 |
| C | 6.63 | 0.178 | 0.347 | 6.51 | 0.277 | 0.541 | 6.74 | 0.123 | 0.237 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 13.49 | 33.92 | 11.03 | 27.33 | 15.32 | 39.15 |
| B | 15.45 | 36.33 | 12.74 | 29.26 | 17.45 | 41.95 |
| C | 13.75 | 37.53 | 11.46 | 30.23 | 15.37 | 43.41 |
