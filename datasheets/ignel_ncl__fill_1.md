<!-- ignel_ncl__fill_1: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__fill_1

Function: fill of 1 column(s): rails, n-well and plugs where there is room; no device.

| figure | value | made by |
|---|---|---|
| size_um | 0.46 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 1.5640 | draw (width x height) |
| nfets | 0 | cells/ignel_ncl__fill_1.spice |
| pfets | 0 | cells/ignel_ncl__fill_1.spice |
| plugs_vpwr | 0 (sources 0) | `python -m ignel plugs ignel_ncl__fill_1` |
| plugs_vgnd | 0 (sources 0) | `python -m ignel plugs ignel_ncl__fill_1` |

## Layout

![layout of ignel_ncl__fill_1, drawn from its GDS](ignel_ncl__fill_1.svg)

Drawn from build/gds/ignel_ncl__fill_1.gds by `python -m ignel views svg ignel_ncl__fill_1`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| VPWR | supply | met1 rail |
| VGND | supply | met1 rail |

## Timing

A fill leaf has no logic: its Liberty cell holds its area and supply pins only, no timing.
