<!-- ignel_ncl__th22_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th22_1

Function: threshold 2 over 2 inputs (weights A = 1, B = 1): Y rises when the weighted sum reaches 2, falls when every input is 0, holds otherwise (hysteresis).

| figure | value | made by |
|---|---|---|
| size_um | 4.60 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 15.6400 | draw (width x height) |
| nfets | 6 | cells/ignel_ncl__th22_1.spice |
| pfets | 6 | cells/ignel_ncl__th22_1.spice |
| columns | 8 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 1 | order |
| route_wire_steps | 91 | route (FEASIBLE) |
| route_vias | 11 | route |
| plugs_vpwr | 9 (sources 3) | `python -m ignel plugs ignel_ncl__th22_1` |
| plugs_vgnd | 9 (sources 3) | `python -m ignel plugs ignel_ncl__th22_1` |

## Layout

![layout of ignel_ncl__th22_1, drawn from its GDS](ignel_ncl__th22_1.svg)

Drawn from build/gds/ignel_ncl__th22_1.gds by `python -m ignel views svg ignel_ncl__th22_1`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| Y | output | li1 |
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Transistors

| device | model | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XN1 | sky130_fd_pr__nfet_01v8 | Z | A | n1 | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | n1 | B | VGND | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | Z | A | n2 | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Z | B | n2 | 0.63 | 0.15 |
| XN5 | sky130_fd_pr__nfet_01v8 | n2 | Y | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p3 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p3 | B | VPWR | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | Z | A | p4 | 0.64 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Z | B | p4 | 0.64 | 0.15 |
| XP5 | sky130_fd_pr__pfet_01v8 | p4 | Y | VPWR | 0.64 | 0.15 |
| XP6 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN6 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | Y | XP5 VPWR\|p4 | XN5 VGND\|n2 |
| 1 | B | XP4 p4\|Z | XN4 n2\|Z |
| 2 | A | XP3 Z\|p4 | XN3 Z\|n2 |
| 3 | (diffusion break) | - | - |
| 4 | (diffusion break) | - | - |
| 5 | Z | XP6 Y\|VPWR | XN6 Y\|VGND |
| 6 | B | XP2 VPWR\|p3 | XN2 VGND\|n1 |
| 7 | A | XP1 p3\|Z | XN1 n1\|Z |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 4.85 | 0.148 | 0.222 | 4.77 | 0.226 | 0.338 | 4.93 | 0.105 | 0.154 |
| B | 4.75 | 0.148 | 0.225 | 4.67 | 0.226 | 0.341 | 4.83 | 0.104 | 0.156 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 11.84 | 27.33 | 9.67 | 22.05 | 13.44 | 31.40 |
| B | 10.33 | 28.30 | 8.53 | 22.83 | 11.60 | 32.56 |
