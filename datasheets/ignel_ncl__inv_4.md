<!-- ignel_ncl__inv_4: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__inv_4

Function: Y = !A (4 finger(s) of each kind).

| figure | value | made by |
|---|---|---|
| size_um | 2.76 x 4.08 | draw (columns x 0.46 um, 12 tracks x 0.34 um) |
| area_um2 | 11.2608 | draw (width x height) |
| nfets | 4 | cells/ignel_ncl__inv_4.spice |
| pfets | 4 | cells/ignel_ncl__inv_4.spice |
| columns | 4 | order (CP-SAT, proved optimal) |
| diffusion_breaks | 0 | order |
| route_wire_steps | 38 | route (FEASIBLE) |
| route_vias | 11 | route |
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
| XP1 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.63 | 0.15 |
| XN1 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.42 | 0.15 |
| XP2 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.63 | 0.15 |
| XN2 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.42 | 0.15 |
| XP3 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.63 | 0.15 |
| XN3 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.42 | 0.15 |
| XP4 | sky130_fd_pr__pfet_01v8 | Y | A | VPWR | 0.63 | 0.15 |
| XN4 | sky130_fd_pr__nfet_01v8 | Y | A | VGND | 0.42 | 0.15 |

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
| A | 7.21 | 0.041 | 0.030 | 7.08 | 0.053 | 0.044 | 7.32 | 0.034 | 0.022 |
