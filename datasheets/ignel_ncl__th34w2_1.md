<!-- ignel_ncl__th34w2_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th34w2_1

Function: threshold 3 over 4 inputs (weights A = 2, B = 1, C = 1, D = 1): Y rises when the weighted sum reaches 3, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 7.82 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 26.5880 | draw (width x height) |
| nfets | 13 | cells/ignel_ncl__th34w2_1.spice |
| pfets | 13 | cells/ignel_ncl__th34w2_1.spice |
| columns | 15 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 1 | order |
| route_wire_steps | 217 | route (FEASIBLE) |
| route_vias | 23 | route |
| plugs_vpwr | 16 (sources 3) | `python -m ignel plugs ignel_ncl__th34w2_1` |
| plugs_vgnd | 16 (sources 6) | `python -m ignel plugs ignel_ncl__th34w2_1` |

## Layout

![layout of ignel_ncl__th34w2_1, drawn from its GDS](ignel_ncl__th34w2_1.svg)

Drawn from build/gds/ignel_ncl__th34w2_1.gds by `python -m ignel views svg ignel_ncl__th34w2_1`; 100 px a um, coordinates on the 5 nm grid.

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
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | VGND | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n1 | C | VGND | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | n1 | D | VGND | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | B | n2 | 0.63 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | n2 | C | n3 | 0.63 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | n3 | D | VGND | 0.63 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Z | A | n4 | 0.63 | 0.15 |
| XN9 | sky130_fd_pr__nfet_01v8 | Z | B | n4 | 0.63 | 0.15 |
| XN10 | sky130_fd_pr__nfet_01v8 | Z | C | n4 | 0.63 | 0.15 |
| XN11 | sky130_fd_pr__nfet_01v8 | Z | D | n4 | 0.63 | 0.15 |
| XN12 | sky130_fd_pr__nfet_01v8 | n4 | Y | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p5 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p5 | B | p6 | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p6 | C | p7 | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | p7 | D | VPWR | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | A | p9 | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | Z | B | p10 | 0.64 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | p10 | C | p11 | 0.64 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | p11 | D | p9 | 0.64 | 0.15 |
| XP9 | sky130_fd_pr__pfet_01v8 | p9 | B | p8 | 0.64 | 0.15 |
| XP10 | sky130_fd_pr__pfet_01v8 | p9 | C | p8 | 0.64 | 0.15 |
| XP11 | sky130_fd_pr__pfet_01v8 | p9 | D | p8 | 0.64 | 0.15 |
| XP12 | sky130_fd_pr__pfet_01v8 | p8 | Y | VPWR | 0.64 | 0.15 |
| XP13 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN13 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | Z | XP13 Y\|VPWR | XN13 Y\|VGND |
| 1 | D | XP4 VPWR\|p7 | XN7 VGND\|n3 |
| 2 | C | XP3 p7\|p6 | XN6 n3\|n2 |
| 3 | B | XP2 p6\|p5 | XN5 n2\|Z |
| 4 | A | XP1 p5\|Z | XN8 Z\|n4 |
| 5 | (diffusion break) | - | - |
| 6 | (diffusion break) | - | - |
| 7 | D | XP8 p9\|p11 | XN11 n4\|Z |
| 8 | C | XP7 p11\|p10 | XN10 Z\|n4 |
| 9 | B | XP6 p10\|Z | XN9 n4\|Z |
| 10 | A | XP5 Z\|p9 | XN1 Z\|n1 |
| 11 | B | XP9 p9\|p8 | XN2 n1\|VGND |
| 12 | C | XP10 p8\|p9 | XN3 VGND\|n1 |
| 13 | D | XP11 p9\|p8 | XN4 n1\|VGND |
| 14 | Y | XP12 p8\|VPWR | XN12 VGND\|n4 |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 5.02 | 0.188 | 0.442 | 4.93 | 0.289 | 0.689 | 5.10 | 0.131 | 0.299 |
| B | 7.12 | 0.264 | 0.499 | 7.00 | 0.424 | 0.779 | 7.24 | 0.178 | 0.339 |
| C | 6.70 | 0.267 | 0.504 | 6.58 | 0.429 | 0.784 | 6.80 | 0.179 | 0.345 |
| D | 7.88 | 0.273 | 0.528 | 7.75 | 0.441 | 0.827 | 7.99 | 0.183 | 0.359 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 16.84 | 40.49 | 13.71 | 32.39 | 19.19 | 47.20 |
| B | 18.99 | 43.78 | 15.51 | 35.06 | 21.62 | 51.04 |
| C | 18.15 | 46.20 | 14.78 | 36.80 | 20.70 | 54.14 |
| D | 17.24 | 46.99 | 14.17 | 37.73 | 19.52 | 54.65 |
