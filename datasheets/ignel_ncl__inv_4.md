<!-- ignel_ncl__inv_4: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__inv_4

Function: Y = !A (4 finger(s) of each kind).

| figure | value | made by |
|---|---|---|
| size_um | 2.76 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 9.3840 | draw (width x height) |
| nfets | 4 | cells/ignel_ncl__inv_4.spice |
| pfets | 4 | cells/ignel_ncl__inv_4.spice |
| columns | 4 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 38 | route (FEASIBLE) |
| route_vias | 3 | route |
| plugs_vpwr | 5 (sources 4) | `python -m ignel plugs ignel_ncl__inv_4` |
| plugs_vgnd | 5 (sources 4) | `python -m ignel plugs ignel_ncl__inv_4` |

## Layout

![layout of ignel_ncl__inv_4, drawn from its GDS](ignel_ncl__inv_4.svg)

Drawn from build/gds/ignel_ncl__inv_4.gds by `python -m ignel views svg ignel_ncl__inv_4`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| Y | output | li1 |
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Transistors

| device | model | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| XP1 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.64 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.63 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.64 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.63 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.64 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.63 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.64 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.63 | 0.15 |

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | A | XP2 VPWR\|Y | XN4 VGND\|Y |
| 1 | A | XP4 Y\|VPWR | XN1 Y\|VGND |
| 2 | A | XP3 VPWR\|Y | XN2 VGND\|Y |
| 3 | A | XP1 Y\|VPWR | XN3 Y\|VGND |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 8 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 8.37 | 0.042 | 0.024 | 8.21 | 0.054 | 0.033 | 8.52 | 0.034 | 0.018 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 20.52 | -4.68 | 16.99 | -3.26 | 23.26 | -6.05 |
