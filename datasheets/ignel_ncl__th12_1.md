<!-- ignel_ncl__th12_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__th12_1

Function: threshold 1 over 2 inputs (weights A = 1, B = 1): Y = 1 when the weighted sum reaches 1, else 0.

| figure | value | made by |
|---|---|---|
| size_um | 2.30 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 7.8200 | draw (width x height) |
| nfets | 3 | cells/ignel_ncl__th12_1.spice |
| pfets | 3 | cells/ignel_ncl__th12_1.spice |
| columns | 3 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 28 | route (FEASIBLE) |
| route_vias | 3 | route |
| plugs_vpwr | 4 (sources 2) | `python -m ignel plugs ignel_ncl__th12_1` |
| plugs_vgnd | 4 (sources 3) | `python -m ignel plugs ignel_ncl__th12_1` |

## Layout

![layout of ignel_ncl__th12_1, drawn from its GDS](ignel_ncl__th12_1.svg)

Drawn from build/gds/ignel_ncl__th12_1.gds by `python -m ignel views svg ignel_ncl__th12_1`; 100 px a um, coordinates on the 5 nm grid.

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
| XN1 | sky130_fd_pr__nfet_01v8 | Z | A | VGND | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | Z | B | VGND | 0.63 | 0.15 |
| XP1 | sky130_fd_pr__pfet_01v8 | Z | A | p1 | 0.64 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | p1 | B | VPWR | 0.64 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | Y | Z | VPWR | 0.64 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | Y | Z | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | A | XP1 Z\|p1 | XN1 VGND\|Z |
| 1 | B | XP2 p1\|VPWR | XN2 Z\|VGND |
| 2 | Z | XP3 VPWR\|Y | XN3 VGND\|Y |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 2.25 | 0.069 | 0.127 | 2.21 | 0.098 | 0.187 | 2.29 | 0.051 | 0.091 |
| B | 2.27 | 0.073 | 0.141 | 2.23 | 0.104 | 0.207 | 2.31 | 0.054 | 0.101 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 5.70 | 13.37 | 4.83 | 10.83 | 6.21 | 15.38 |
| B | 6.72 | 15.01 | 5.71 | 12.13 | 7.29 | 17.26 |
