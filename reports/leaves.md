<!-- written by python -m ignel views table --out . (ignel.views); do not edit -->
# Leaves: size, delay and energy

Size: the committed LEF's SIZE; columns and breaks: the saved plan (order step). delay: the slowest arc to Y (rise or fall, slowest side state) at 0.03 ns input slew and 2 fF load; energy: the largest internal energy of one input's rise plus fall of Y there (Liberty internal_power, the load's C vdd^2 left out); from lib/ignel_ncl__CORNER.lib (`make lib`).

| leaf | size (um) | area (um2) | columns | breaks | delay_tt (ns) | delay_ss (ns) | delay_ff (ns) | energy_tt (fJ) | energy_ss (fJ) | energy_ff (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ignel_ncl__inv_1` | 1.38 x 3.40 | 4.69 | 1 | 0 | 0.045 | 0.059 | 0.037 | 5.24 | 4.53 | 5.67 |
| `ignel_ncl__th12_1` | 2.30 x 3.40 | 7.82 | 3 | 0 | 0.141 | 0.207 | 0.101 | 21.72 | 17.85 | 24.55 |
| `ignel_ncl__th22_1` | 4.60 x 3.40 | 15.64 | 8 | 1 | 0.225 | 0.341 | 0.156 | 39.18 | 31.73 | 44.84 |
| `ignel_ncl__th23_1` | 6.44 x 3.40 | 21.90 | 12 | 1 | 0.355 | 0.550 | 0.242 | 51.78 | 41.99 | 59.40 |
| `ignel_ncl__th34w2_1` | 7.82 x 3.40 | 26.59 | 15 | 1 | 0.528 | 0.827 | 0.359 | 64.36 | 51.90 | 74.83 |
| `ignel_ncl__th33_1` | 4.60 x 3.40 | 15.64 | 8 | 0 | 0.317 | 0.492 | 0.216 | 38.96 | 31.56 | 44.89 |
| `ignel_ncl__th44_1` | 6.44 x 3.40 | 21.90 | 12 | 1 | 0.530 | 0.836 | 0.357 | 50.08 | 40.47 | 57.81 |
| `ignel_ncl__th22n_1` | 6.44 x 3.40 | 21.90 | 12 | 2 | 0.259 | 0.403 | 0.180 | 66.74 | 53.51 | 76.88 |
| `ignel_ncl__inv_4` | 2.76 x 3.40 | 9.38 | 4 | 0 | 0.042 | 0.054 | 0.034 | 15.84 | 13.73 | 17.21 |
