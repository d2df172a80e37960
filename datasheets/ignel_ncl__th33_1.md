<!-- ignel_ncl__th33_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th33_1

Function: threshold 3 over 3 inputs (weights A = 1, B = 1, C = 1): Y rises when the weighted sum reaches 3, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 4.60 x 4.08 | draw (columns x 0.46 um, 12 tracks x 0.34 um) |
| area_um2 | 18.7680 | draw (width x height) |
| nfets | 8 | cells/ignel_ncl__th33_1.spice |
| pfets | 8 | cells/ignel_ncl__th33_1.spice |
| columns | 8 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 81 | route (FEASIBLE) |
| route_vias | 17 | route |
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
| XN1 | sky130_fd_pr__nfet_01v8 | Z | A | n1 | 0.42 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | n2 | 0.42 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | n2 | C | VGND | 0.42 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | A | n3 | 0.42 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | Z | B | n3 | 0.42 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | Z | C | n3 | 0.42 | 0.15 |
| XN7 | sky130_fd_pr__nfet_01v8 | n3 | Y | VGND | 0.42 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.63 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p4 | B | p5 | 0.63 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | p5 | C | VPWR | 0.63 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | A | p6 | 0.63 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | Z | B | p6 | 0.63 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | Z | C | p6 | 0.63 | 0.15 |
| XP7 | sky130_fd_pr__pfet_01v8 | p6 | Y | VPWR | 0.63 | 0.15 |
| XP8 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.63 | 0.15 |
| XN8 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.42 | 0.15 |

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
| A | 3.87 | 0.213 | 0.310 | 3.80 | 0.355 | 0.500 | 3.93 | 0.144 | 0.210 |
| B | 4.19 | 0.215 | 0.329 | 4.12 | 0.360 | 0.522 | 4.25 | 0.145 | 0.225 |
| C | 4.06 | 0.216 | 0.335 | 4.00 | 0.362 | 0.536 | 4.12 | 0.145 | 0.228 |
