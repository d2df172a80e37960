<!-- ignel_ncl__th22n_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th22n_1

Function: threshold 2 over 2 inputs (weights A = 1, B = 1): Y rises when the weighted sum reaches 2, falls when every input is 0, holds otherwise (hysteresis); RST high forces Y to 0 (NULL).

| figure | value | made by |
|---|---|---|
| size_um | 6.44 x 4.08 | draw (columns x 0.46 um, 12 tracks x 0.34 um) |
| area_um2 | 26.2752 | draw (width x height) |
| nfets | 8 | cells/ignel_ncl__th22n_1.spice |
| pfets | 8 | cells/ignel_ncl__th22n_1.spice |
| columns | 12 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 2 | order |
| route_wire_steps | 178 | route (FEASIBLE) |
| route_vias | 23 | route |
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
| XP1 | sky130_fd_pr__pfet_01v8 | RB | RST | VPWR | 0.63 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8 | RB | RST | VGND | 0.42 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | Z | A | n2 | 0.42 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n2 | B | n1 | 0.42 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | A | n3 | 0.42 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | B | n3 | 0.42 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | n3 | Y | n1 | 0.42 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | n1 | RB | VGND | 0.42 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.63 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p4 | B | VPWR | 0.63 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | A | p5 | 0.63 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | B | p5 | 0.63 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | p5 | Y | VPWR | 0.63 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | Z | RB | VPWR | 0.63 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.63 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.42 | 0.15 |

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
| A | 4.87 | 0.234 | 0.263 | 4.80 | 0.394 | 0.414 | 4.93 | 0.157 | 0.182 |
| B | 4.35 | 0.231 | 0.264 | 4.28 | 0.390 | 0.414 | 4.41 | 0.156 | 0.182 |
| RST | 2.11 | 0.291 | 0.217 | 2.08 | 0.478 | 0.338 | 2.13 | 0.199 | 0.153 |
