<!-- written by python -m ignel views table --out . (ignel.views); do not edit -->
# Leaves: size, delay, energy and Liberty figures

Size: the committed LEF's SIZE; columns and breaks: the saved plan (order step). delay: the slowest arc to Y (rise or fall, slowest side state) at 0.03 ns input slew and 2 fF load (8 fF for ignel_ncl__inv_4); energy: the largest internal energy of one input's rise plus fall of Y there (Liberty internal_power, the load's C vdd^2 left out); from lib/ignel_ncl__CORNER.lib (`make lib`).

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

## Liberty figures at one point

At 0.03 ns input slew and 2 fF load (8 fF for ignel_ncl__inv_4), slowest side state (ignel.char's SPECIFY_AT, the Verilog specify point); from lib/ignel_ncl__CORNER.lib (`make lib`). Input capacitance: each pin's `capacitance` at tt. Rise and fall: Y's delay from pin A (`cell_rise`, `cell_fall`); rise slew: Y's 20-80% `rise_transition` from A; each the slowest of A's timing groups at the point. Leakage: `cell_leakage_power`, the mean over the resting states.

| leaf | area (um2) | input capacitance tt (fF) | Y rise from A tt / ss / ff (ns) | Y fall from A tt / ss / ff (ns) | Y rise slew from A tt / ss / ff (ns) | leakage tt / ss / ff (nW) |
|---|---|---|---|---|---|---|
| `ignel_ncl__inv_1` | 4.69 | A 2.14 | 0.045 / 0.059 / 0.037 | 0.026 / 0.035 / 0.019 | 0.041 / 0.056 / 0.032 | 0.1006 / 0.7120 / 0.0214 |
| `ignel_ncl__th12_1` | 7.82 | A 2.25, B 2.27 | 0.069 / 0.098 / 0.051 | 0.127 / 0.187 / 0.091 | 0.042 / 0.058 / 0.032 | 0.1337 / 1.0094 / 0.0320 |
| `ignel_ncl__th22_1` | 15.64 | A 4.85, B 4.75 | 0.148 / 0.226 / 0.105 | 0.222 / 0.338 / 0.154 | 0.079 / 0.113 / 0.060 | 0.2049 / 1.5166 / 0.0574 |
| `ignel_ncl__th23_1` | 21.90 | A 4.97, B 7.03, C 6.63 | 0.162 / 0.248 / 0.113 | 0.322 / 0.501 / 0.219 | 0.085 / 0.123 / 0.064 | 0.1680 / 1.2272 / 0.0613 |
| `ignel_ncl__th34w2_1` | 26.59 | A 5.02, B 7.12, C 6.70, D 7.88 | 0.188 / 0.289 / 0.131 | 0.442 / 0.689 / 0.299 | 0.099 / 0.144 / 0.074 | 0.1602 / 1.1353 / 0.0661 |
| `ignel_ncl__th33_1` | 15.64 | A 4.45, B 4.66, C 4.68 | 0.178 / 0.280 / 0.122 | 0.295 / 0.461 / 0.200 | 0.086 / 0.128 / 0.063 | 0.2030 / 1.4595 / 0.0660 |
| `ignel_ncl__th44_1` | 21.90 | A 4.49, B 4.81, C 4.91, D 5.04 | 0.245 / 0.394 / 0.163 | 0.469 / 0.747 / 0.312 | 0.106 / 0.162 / 0.075 | 0.2038 / 1.4161 / 0.0749 |
| `ignel_ncl__th22n_1` | 21.90 | A 5.37, B 5.14, RST 2.33 | 0.194 / 0.306 / 0.132 | 0.250 / 0.379 / 0.173 | 0.094 / 0.138 / 0.070 | 0.3505 / 2.4826 / 0.0887 |
| `ignel_ncl__inv_4` | 9.38 | A 8.37 | 0.042 / 0.054 / 0.034 | 0.024 / 0.033 / 0.018 | 0.036 / 0.049 / 0.029 | 0.4024 / 2.8425 / 0.0855 |
