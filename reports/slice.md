<!-- written by python -m ignel place --report (ignel.place); do not edit -->
# Slice placement: ignel_add4_bit

The placement ILP of Ignel: architecture, section 6 (CP-SAT, one worker, random_seed 7, max_deterministic_time 20 a stage), from `make slices` (`python -m ignel place`, then `python -m ignel views placed` and this report). Each figure is counted twice: from the ILP's placement, and again from the DEF and the leaves' LEF (ignel.place.recount, no solver); the report is written only where the two agree within 0.01 um.

| figure | ILP | second count (DEF) |
|---|---|---|
| width_um | 37.260 | 37.260 |
| height_um | 6.800 | 6.800 |
| leaf_area_um2 | 251.804 | 251.804 |
| fill_columns | 1.000 | 1.000 |
| crossing_um | 1.295 | 1.295 |
| wire_um | 406.155 | 406.155 |

| figure | value |
|---|---|
| rows (every second one flipped) | 2 |
| width | 81 columns, 37.26 um (spec width_um) |
| least width that closes the rows | 81 columns |
| fill leaves | 1 x ignel_ncl__fill_1 (1 columns) |
| leaf utilisation (leaf area / slice area) | 99.4% (the bar: about 90% for the same leaves placed and routed flat by OpenROAD, a figure given with the slice's task, not run here; slices/route.tcl routes this placement in the same area) |

| stage | objective | status | objective (um) | bound (um) | deterministic time |
|---|---|---|---|---|---|
| crossing | distance from each crossing x to its net's leaf pins | OPTIMAL | 1.295 | 1.295 | 2.144 |
| wire | half-perimeter wire length, edge pins counted | OPTIMAL | 406.155 | 406.155 | 5.912 |

## Leaves

| row | columns | x (um) | leaf | cell | orientation |
|---|---|---|---|---|---|
| 0 | 0-16 | 0.00 | sum0 | `ignel_ncl__th34w2_1` | N |
| 0 | 17-33 | 7.82 | sum1 | `ignel_ncl__th34w2_1` | N |
| 0 | 34-47 | 15.64 | carry1 | `ignel_ncl__th23_1` | N |
| 0 | 48-52 | 22.08 | comp_b | `ignel_ncl__th12_1` | N |
| 0 | 53-66 | 24.38 | in_b1 | `ignel_ncl__th22n_1` | N |
| 0 | 67-80 | 30.82 | out_s1 | `ignel_ncl__th22n_1` | N |
| 1 | 0-13 | 0.00 | in_a0 | `ignel_ncl__th22n_1` | FS |
| 1 | 14-27 | 6.44 | in_b0 | `ignel_ncl__th22n_1` | FS |
| 1 | 28-41 | 12.88 | carry0 | `ignel_ncl__th23_1` | FS |
| 1 | 42-42 | 19.32 | fill_1_42 | `ignel_ncl__fill_1` | FS |
| 1 | 43-47 | 19.78 | comp_a | `ignel_ncl__th12_1` | FS |
| 1 | 48-52 | 22.08 | comp_s | `ignel_ncl__th12_1` | FS |
| 1 | 53-66 | 24.38 | in_a1 | `ignel_ncl__th22n_1` | FS |
| 1 | 67-80 | 30.82 | out_s0 | `ignel_ncl__th22n_1` | FS |

## Crossings

x of each crossing on the top and bottom edges (spec carry_x_um) and of the supply straps.

| crossing | x (um) |
|---|---|
| c0 | 14.03 |
| c1 | 14.95 |
| ki | 3.91 |
| req | 32.43 |
| rst | 18.63 |
| lane0 | 23.23 |
| lane1 | 23.69 |
| lane2 | 24.15 |
| lane3 | 24.61 |
| lane4 | 25.07 |
| lane5 | 25.53 |
| lane6 | 25.99 |
| lane7 | 26.45 |
| lane8 | 26.91 |
| lane9 | 27.37 |
| lane10 | 27.83 |
| lane11 | 28.29 |
| lane12 | 28.75 |
| strap VPWR | 29.67 (width 1.20) |
| strap VGND | 9.43 (width 1.20) |
