<!-- ignel_ncl__th44_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th44_1

Function: threshold 4 over 4 inputs (weights A = 1, B = 1, C = 1, D = 1): Y rises when the weighted sum reaches 4, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 6.44 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 21.8960 | draw (width x height) |
| nfets | 10 | cells/ignel_ncl__th44_1.spice |
| pfets | 10 | cells/ignel_ncl__th44_1.spice |
| columns | 12 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 1 | order |
| route_wire_steps | 146 | route (FEASIBLE) |
| route_vias | 17 | route |
| plugs_vpwr | 13 (sources 3) | `python -m ignel plugs ignel_ncl__th44_1` |
| plugs_vgnd | 13 (sources 3) | `python -m ignel plugs ignel_ncl__th44_1` |

## Layout

![layout of ignel_ncl__th44_1, drawn from its GDS](ignel_ncl__th44_1.svg)

Drawn from build/gds/ignel_ncl__th44_1.gds by `python -m ignel views svg ignel_ncl__th44_1`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| C | input | li1 |
| D | input | li1 |
| Y | output | li1 |
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Transistors

| device | model | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN1 | sky130_fd_pr__nfet_01v8 | Z | A | n1 | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | n2 | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n2 | C | n3 | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | n3 | D | VGND | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | A | n4 | 0.63 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | Z | B | n4 | 0.63 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | Z | C | n4 | 0.63 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Z | D | n4 | 0.63 | 0.15 |
| XN9 | sky130_fd_pr__nfet_01v8 | n4 | Y | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p5 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p5 | B | p6 | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p6 | C | p7 | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | p7 | D | VPWR | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | A | p8 | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | Z | B | p8 | 0.64 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | Z | C | p8 | 0.64 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | Z | D | p8 | 0.64 | 0.15 |
| XP9 | sky130_fd_pr__pfet_01v8 | p8 | Y | VPWR | 0.64 | 0.15 |
| XP10 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN10 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | Z | XP10 VPWR\|Y | XN10 VGND\|Y |
| 1 | (diffusion break) | - | - |
| 2 | (diffusion break) | - | - |
| 3 | Y | XP9 p8\|VPWR | XN9 n4\|VGND |
| 4 | D | XP4 VPWR\|p7 | XN4 VGND\|n3 |
| 5 | C | XP3 p7\|p6 | XN3 n3\|n2 |
| 6 | B | XP2 p6\|p5 | XN2 n2\|n1 |
| 7 | A | XP1 p5\|Z | XN1 n1\|Z |
| 8 | A | XP5 Z\|p8 | XN5 Z\|n4 |
| 9 | C | XP7 p8\|Z | XN7 n4\|Z |
| 10 | B | XP6 Z\|p8 | XN6 Z\|n4 |
| 11 | D | XP8 p8\|Z | XN8 n4\|Z |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 4.49 | 0.245 | 0.469 | 4.41 | 0.394 | 0.747 | 4.57 | 0.163 | 0.312 |
| B | 4.81 | 0.253 | 0.505 | 4.73 | 0.410 | 0.794 | 4.88 | 0.168 | 0.341 |
| C | 4.91 | 0.259 | 0.521 | 4.84 | 0.419 | 0.824 | 4.99 | 0.171 | 0.352 |
| D | 5.04 | 0.261 | 0.530 | 4.95 | 0.424 | 0.836 | 5.11 | 0.173 | 0.357 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 12.43 | 35.62 | 10.19 | 28.65 | 14.08 | 41.36 |
| B | 11.75 | 37.09 | 9.60 | 29.57 | 13.32 | 43.35 |
| C | 11.51 | 37.59 | 9.42 | 30.12 | 13.03 | 43.85 |
| D | 10.72 | 39.36 | 8.84 | 31.63 | 12.07 | 45.75 |
