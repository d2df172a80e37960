<!-- ignel_ncl__inv_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__inv_1

Function: Y = !A (1 finger(s) of each kind).

| figure | value | made by |
|---|---|---|
| size_um | 1.38 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 4.6920 | draw (width x height) |
| nfets | 1 | cells/ignel_ncl__inv_1.spice |
| pfets | 1 | cells/ignel_ncl__inv_1.spice |
| columns | 1 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 12 | route (OPTIMAL) |
| route_vias | 2 | route |
| plugs_vpwr | 2 (sources 1) | `python -m ignel plugs ignel_ncl__inv_1` |
| plugs_vgnd | 2 (sources 1) | `python -m ignel plugs ignel_ncl__inv_1` |

## Layout

![layout of ignel_ncl__inv_1, drawn from its GDS](ignel_ncl__inv_1.svg)

Drawn from build/gds/ignel_ncl__inv_1.gds by `python -m ignel views svg ignel_ncl__inv_1`; 100 px a um, coordinates on the 5 nm grid.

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

## Order

Columns left to right; a slot is device left\|right net.

| column | gate | p row | n row |
|---|---|---|---|
| 0 | A | XP1 Y\|VPWR | XN1 Y\|VGND |

## Timing

Delays to Y at 0.03 ns input slew (20-80 %, as the Liberty states) and 2 fF load, the slowest side state of each arc; from lib/ignel_ncl__tt.lib, lib/ignel_ncl__ss.lib, lib/ignel_ncl__ff.lib (`make lib`). Whole tables, slews, leakage and energy: the Liberty.

| pin | cap_tt_ff | rise_tt_ns | fall_tt_ns | cap_ss_ff | rise_ss_ns | fall_ss_ns | cap_ff_ff | rise_ff_ns | fall_ff_ns |
|---|---|---|---|---|---|---|---|---|---|
| A | 2.14 | 0.045 | 0.026 | 2.10 | 0.059 | 0.035 | 2.17 | 0.037 | 0.019 |

Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall leaves out the load's switching energy); from the same libraries.

| pin | rise_tt_fj | fall_tt_fj | rise_ss_fj | fall_ss_fj | rise_ff_fj | fall_ff_fj |
|---|---|---|---|---|---|---|
| A | 6.02 | -0.78 | 5.00 | -0.47 | 6.77 | -1.10 |
