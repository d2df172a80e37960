<!-- ignel_ncl__th22n_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th22n_1

Function: threshold 2 over 2 inputs (weights A = 1, B = 1): Y rises when the weighted sum reaches 2, falls when every input is 0, holds otherwise (hysteresis); RST high forces Y to 0 (NULL).

| figure | value | made by |
|---|---|---|
| size_um | 6.44 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 21.8960 | draw (width x height) |
| nfets | 8 | cells/ignel_ncl__th22n_1.spice |
| pfets | 8 | cells/ignel_ncl__th22n_1.spice |
| columns | 12 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 2 | order |
| route_wire_steps | 164 | route (FEASIBLE) |
| route_vias | 18 | route |
| plugs_vpwr | 13 (sources 5) | `python -m ignel plugs ignel_ncl__th22n_1` |
| plugs_vgnd | 13 (sources 3) | `python -m ignel plugs ignel_ncl__th22n_1` |

## Layout

![layout of ignel_ncl__th22n_1, drawn from its GDS](ignel_ncl__th22n_1.svg)

Drawn from build/gds/ignel_ncl__th22n_1.gds by `python -m ignel views svg ignel_ncl__th22n_1`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| RST | input | li1 |
| Y | output | li1 |
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Transistors

| device | model | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XP1 | sky130_fd_pr__pfet_01v8 | RB | RST | VPWR | 0.64 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8 | RB | RST | VGND | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | Z | A | n2 | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n2 | B | n1 | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | A | n3 | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | B | n3 | 0.63 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | n3 | Y | n1 | 0.63 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | n1 | RB | VGND | 0.63 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p4 | B | VPWR | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | A | p5 | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | B | p5 | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | p5 | Y | VPWR | 0.64 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | Z | RB | VPWR | 0.64 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | A | XP2 Z\|p4 | XN4 n3\|Z |
| 1 | B | XP3 p4\|VPWR | XN5 Z\|n3 |
| 2 | Y | XP6 VPWR\|p5 | XN6 n3\|n1 |
| 3 | (diffusion break) | - | - |
| 4 | (diffusion break) | - | - |
| 5 | RST | XP1 RB\|VPWR | XN1 RB\|VGND |
| 6 | Z | XP8 VPWR\|Y | XN8 VGND\|Y |
| 7 | (diffusion break) | - | - |
| 8 | (diffusion break) | - | - |
| 9 | A | XP4 Z\|p5 | XN2 Z\|n2 |
| 10 | B | XP5 p5\|Z | XN3 n2\|n1 |
| 11 | RB | XP7 Z\|VPWR | XN7 n1\|VGND |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 5.37 | 0.194 | 0.250 | 5.29 | 0.306 | 0.379 | 5.45 | 0.132 | 0.173 |
| B | 5.14 | 0.191 | 0.248 | 5.06 | 0.301 | 0.378 | 5.22 | 0.131 | 0.172 |
| RST | 2.33 | 0.259 | 0.212 | 2.29 | 0.403 | 0.305 | 2.37 | 0.180 | 0.154 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 13.18 | 31.67 | 10.81 | 25.43 | 14.92 | 36.55 |
| B | 10.04 | 32.97 | 8.34 | 26.37 | 11.21 | 38.23 |
| RST | 29.85 | 36.89 | 24.15 | 29.36 | 34.27 | 42.61 |
