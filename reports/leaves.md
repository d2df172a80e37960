<!-- written by python -m ignel views table --out . (ignel.views); do not edit -->
# Leaves: size, delay and energy

Size: the committed LEF's SIZE; columns and breaks: the saved plan (order step). delay: the slowest arc to Y (rise or fall, slowest side state) at 0.03 ns input slew and 2 fF load; energy: the largest internal energy of one input's rise plus fall of Y there (Liberty internal_power, the load's C vdd^2 left out); from lib/ignel_ncl__CORNER.lib (`make lib`).

| leaf | size (um) | area (um2) | columns | breaks | delay_tt (ns) | delay_ss (ns) | delay_ff (ns) | energy_tt (fJ) | energy_ss (fJ) | energy_ff (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ignel_ncl__inv_1` | 1.38 x 4.08 | 5.63 | 1 | 0 | 0.044 | 0.057 | 0.036 | 4.73 | 4.05 | 5.15 |
| `ignel_ncl__th12_1` | 2.30 x 4.08 | 9.38 | 3 | 0 | 0.148 | 0.224 | 0.106 | 20.03 | 16.40 | 22.72 |
| `ignel_ncl__th22_1` | 4.60 x 4.08 | 18.77 | 8 | 1 | 0.233 | 0.366 | 0.161 | 35.96 | 28.96 | 41.36 |
| `ignel_ncl__th23_1` | 6.44 x 4.08 | 26.28 | 12 | 1 | 0.380 | 0.616 | 0.258 | 50.70 | 40.86 | 58.47 |
| `ignel_ncl__th34w2_1` | 7.82 x 4.08 | 31.91 | 15 | 1 | 0.520 | 0.863 | 0.349 | 59.53 | 47.90 | 68.89 |
| `ignel_ncl__th33_1` | 4.60 x 4.08 | 18.77 | 8 | 0 | 0.335 | 0.536 | 0.228 | 37.70 | 30.34 | 43.49 |
| `ignel_ncl__th44_1` | 6.44 x 4.08 | 26.28 | 12 | 1 | 0.502 | 0.814 | 0.337 | 44.63 | 35.80 | 51.73 |
| `ignel_ncl__th22n_1` | 6.44 x 4.08 | 26.28 | 12 | 2 | 0.291 | 0.478 | 0.199 | 58.84 | 47.01 | 67.96 |
| `ignel_ncl__inv_4` | 2.76 x 4.08 | 11.26 | 4 | 0 | 0.041 | 0.053 | 0.034 | 14.15 | 12.20 | 15.42 |
