<!-- ignel_ncl__fill_2: written by python -m ignel views datasheet; do not edit -->
# ignel_ncl__fill_2

Function: fill of 2 column(s): rails, n-well and plugs where there is room; no device.

| figure | value | made by |
|---|---|---|
| size_um | 0.92 x 3.40 | draw (columns x 0.46 um, 10 tracks x 0.34 um) |
| area_um2 | 3.1280 | draw (width x height) |
| nfets | 0 | cells/ignel_ncl__fill_2.spice |
| pfets | 0 | cells/ignel_ncl__fill_2.spice |
| plugs_vpwr | 1 (sources 0) | `python -m ignel plugs ignel_ncl__fill_2` |
| plugs_vgnd | 1 (sources 0) | `python -m ignel plugs ignel_ncl__fill_2` |

## Layout

![layout of ignel_ncl__fill_2, drawn from its GDS](ignel_ncl__fill_2.svg)

Drawn from build/gds/ignel_ncl__fill_2.gds by `python -m ignel views svg ignel_ncl__fill_2`; 100 px a um, coordinates on the 5 nm grid.

## Pins

| pin | direction | layer |
|---|---|---|
| VPWR | supply | met1 rail (li1 rail under it) |
| VGND | supply | met1 rail (li1 rail under it) |

## Timing

A fill leaf has no logic: its Liberty cell holds its area and supply pins only, no timing.
