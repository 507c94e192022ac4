# Crossings

The specification's ranges allow corners that the five sign-off corners do not reach, such as fast transistors at the low supply or skewed process at both ends of the temperature range. Each block's shortest bench is run once at these crossings by tools/crossings.py (`make crossings`), outside CI, and every figure is recorded below. The runs use the library, benches and rows of signoff/sith.toml through a configuration of kind models that tools/crossings.py writes under build/crossings/, with one `signoff sim` per bench and crossing. As in signoff/sith.toml, the loop and clamp benches simulate sith_core from its drawn layout with the extracted capacitance, and every other block, and the switch bench's cell, from its schematic.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -20 | high |
| ss_hot | ss | 1.62 | 100 | high |
| ff_hot_low_vdd | ff | 1.62 | 100 | low |
| ff_cold_low_vdd | ff | 1.62 | -20 | low |
| sf_cold | sf | 1.8 | -20 | typical |
| sf_hot | sf | 1.8 | 100 | typical |
| fs_cold | fs | 1.8 | -20 | typical |
| fs_hot | fs | 1.8 | 100 | typical |
| ss_low_rc | ss | 1.62 | -20 | low |
| ff_high_rc | ff | 1.98 | 100 | high |

Resistors and capacitors follow the process as in the sign-off corners (high with ss, low with ff), except at ss_low_rc and ff_high_rc, where they are set against the transistors. ss_cold is the sign-off ss corner itself.

## Rows missed

Every row of signoff/sith.toml and signoff/sith.limits.toml on these benches was met at every crossing.

The rows judged were clamp_recovery_high, clamp_recovery_low, clk_nov_close_max, clk_nov_close_min, clk_nov_open_max, clk_nov_open_min, clk_skew_gate, clk_skew_x, clk_skew_y, clk_win_lead, clk_x_make_before_break, clk_x_to_y, clk_y_to_x, comparator_pm, loop_pm_a, loop_pm_b.

## loop

Bench `loop`, sampling loops of sith_core with sith_ggi and sith_bias. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| terminals_moved | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| level_ua | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 |
| pm_a | 63.81 / 55.31 / 47.55 | 65.66 / 59.55 / 55.48 | 66.7 / 61.6 / 59.23 | 65.23 / 60.12 / 57.19 | 65.7 / 62.12 / 60.07 | 67.54 / 62.89 / 60.73 | 63.92 / 59.11 / 56.18 | 65.37 / 60.47 / 57.9 | 63.58 / 54.27 / 48.09 | 68.36 / 63.71 / 61.88 |
| pm_b | 63.8 / 55.3 / 47.54 | 65.66 / 59.55 / 55.47 | 66.7 / 61.6 / 59.23 | 65.22 / 60.11 / 57.18 | 65.7 / 62.12 / 60.06 | 67.53 / 62.89 / 60.73 | 63.91 / 59.11 / 56.18 | 65.36 / 60.46 / 57.9 | 63.57 / 54.26 / 48.08 | 68.35 / 63.71 / 61.87 |
| pm | 47.54 to 63.81 (6 values) | 55.47 to 65.66 (6 values) | 59.23 to 66.7 (6 values) | 57.18 to 65.23 (6 values) | 60.06 to 65.7 (6 values) | 60.73 to 67.54 (6 values) | 56.18 to 63.92 (6 values) | 57.9 to 65.37 (6 values) | 48.08 to 63.58 (6 values) | 61.87 to 68.36 (6 values) |
| ugf_a | 19.24 / 91.07 / 137.2 | 14.64 / 71.75 / 113.7 | 15.02 / 70.56 / 106.9 | 19.49 / 90.4 / 137.3 | 19.6 / 93.52 / 148.5 | 14.9 / 72.77 / 115.5 | 19.6 / 91.56 / 143.1 | 14.9 / 70.98 / 111 | 19.44 / 86.21 / 119.6 | 14.79 / 73.86 / 121.4 |
| ugf_b | 19.25 / 91.08 / 137.2 | 14.65 / 71.76 / 113.7 | 15.02 / 70.57 / 106.9 | 19.49 / 90.41 / 137.3 | 19.6 / 93.53 / 148.6 | 14.9 / 72.78 / 115.5 | 19.6 / 91.57 / 143.1 | 14.9 / 70.99 / 111 | 19.44 / 86.22 / 119.6 | 14.8 / 73.87 / 121.5 |

## comparator

Bench `comparator`, transimpedance stage of sith_cmp. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| crossover | 1.742e+07 | 1.454e+07 | 1.346e+07 | 1.551e+07 | 1.823e+07 | 1.528e+07 | 1.594e+07 | 1.386e+07 | 1.442e+07 | 1.71e+07 |
| phase_at | -75.21 | -76.35 | -72.42 | -72.86 | -75.94 | -75.36 | -75.69 | -75.45 | -71.44 | -77.7 |
| peak_gain | 14.56 | 14.17 | 11.28 | 11.64 | 13.16 | 12.75 | 13.23 | 12.93 | 11.89 | 14.08 |
| pm | 104.8 | 103.7 | 107.6 | 107.1 | 104.1 | 104.6 | 104.3 | 104.5 | 108.6 | 102.3 |
| ugf | 17.42 | 14.54 | 13.46 | 15.51 | 18.23 | 15.28 | 15.94 | 13.86 | 14.42 | 17.1 |
| loop_gain_db | 14.56 | 14.17 | 11.28 | 11.64 | 13.16 | 12.75 | 13.23 | 12.93 | 11.89 | 14.08 |

## clk

Bench `clk`, phase sequence of sith_clk. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| tclk | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 |
| ph_after | 2.278e-09 to 1.62 (8 values) | 3.261e-06 to 1.62 (8 values) | 9.558e-05 to 1.62 (8 values) | 1.41e-07 to 1.62 (8 values) | 8.322e-09 to 1.8 (8 values) | 6.117e-06 to 1.8 (8 values) | 7.709e-08 to 1.8 (8 values) | 6.668e-05 to 1.8 (8 values) | 2.278e-09 to 1.62 (8 values) | 0.0001625 to 1.98 (8 values) |
| t_g_stop | 8.605e-08 to 3.66e-07 (8 values) | 8.598e-08 to 3.66e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.576e-08 to 3.657e-07 (8 values) | 8.605e-08 to 3.66e-07 (8 values) | 8.556e-08 to 3.656e-07 (8 values) |
| t_gn_stop | 8.605e-08 to 3.66e-07 (8 values) | 8.598e-08 to 3.66e-07 (8 values) | 8.57e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.576e-08 to 3.657e-07 (8 values) | 8.605e-08 to 3.66e-07 (8 values) | 8.556e-08 to 3.656e-07 (8 values) |
| t_y_start | 8.693e-08 to 3.669e-07 (8 values) | 8.687e-08 to 3.669e-07 (8 values) | 8.635e-08 to 3.664e-07 (8 values) | 8.637e-08 to 3.664e-07 (8 values) | 8.633e-08 to 3.663e-07 (8 values) | 8.637e-08 to 3.663e-07 (8 values) | 8.623e-08 to 3.663e-07 (8 values) | 8.634e-08 to 3.663e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.601e-08 to 3.66e-07 (8 values) |
| t_yn_start | 8.693e-08 to 3.669e-07 (8 values) | 8.686e-08 to 3.669e-07 (8 values) | 8.634e-08 to 3.664e-07 (8 values) | 8.637e-08 to 3.664e-07 (8 values) | 8.633e-08 to 3.663e-07 (8 values) | 8.636e-08 to 3.663e-07 (8 values) | 8.623e-08 to 3.663e-07 (8 values) | 8.634e-08 to 3.663e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.601e-08 to 3.66e-07 (8 values) |
| t_x_start | 8.715e-08 to 3.671e-07 (8 values) | 8.708e-08 to 3.671e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.654e-08 to 3.665e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.653e-08 to 3.665e-07 (8 values) | 8.638e-08 to 3.664e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.715e-08 to 3.671e-07 (8 values) | 8.612e-08 to 3.661e-07 (8 values) |
| t_xn_start | 8.715e-08 to 3.671e-07 (8 values) | 8.708e-08 to 3.671e-07 (8 values) | 8.651e-08 to 3.665e-07 (8 values) | 8.654e-08 to 3.665e-07 (8 values) | 8.649e-08 to 3.665e-07 (8 values) | 8.653e-08 to 3.665e-07 (8 values) | 8.638e-08 to 3.664e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.715e-08 to 3.671e-07 (8 values) | 8.612e-08 to 3.661e-07 (8 values) |
| t_x_stop | 8.75e-08 to 3.675e-07 (8 values) | 8.746e-08 to 3.675e-07 (8 values) | 8.677e-08 to 3.667e-07 (8 values) | 8.683e-08 to 3.668e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.674e-08 to 3.668e-07 (8 values) | 8.661e-08 to 3.666e-07 (8 values) | 8.671e-08 to 3.667e-07 (8 values) | 8.75e-08 to 3.675e-07 (8 values) | 8.631e-08 to 3.663e-07 (8 values) |
| t_xn_stop | 8.75e-08 to 3.675e-07 (8 values) | 8.745e-08 to 3.675e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.683e-08 to 3.668e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.673e-08 to 3.667e-07 (8 values) | 8.66e-08 to 3.666e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.75e-08 to 3.675e-07 (8 values) | 8.629e-08 to 3.663e-07 (8 values) |
| t_y_stop | 8.776e-08 to 3.678e-07 (8 values) | 8.767e-08 to 3.677e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.696e-08 to 3.669e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.674e-08 to 3.667e-07 (8 values) | 8.684e-08 to 3.668e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.639e-08 to 3.664e-07 (8 values) |
| t_yn_stop | 8.776e-08 to 3.678e-07 (8 values) | 8.769e-08 to 3.677e-07 (8 values) | 8.689e-08 to 3.669e-07 (8 values) | 8.696e-08 to 3.669e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.686e-08 to 3.669e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.64e-08 to 3.664e-07 (8 values) |
| t_g_start | 8.89e-08 to 3.689e-07 (8 values) | 8.894e-08 to 3.689e-07 (8 values) | 8.778e-08 to 3.678e-07 (8 values) | 8.783e-08 to 3.678e-07 (8 values) | 8.771e-08 to 3.677e-07 (8 values) | 8.775e-08 to 3.678e-07 (8 values) | 8.744e-08 to 3.674e-07 (8 values) | 8.767e-08 to 3.677e-07 (8 values) | 8.89e-08 to 3.689e-07 (8 values) | 8.701e-08 to 3.67e-07 (8 values) |
| t_gn_start | 8.889e-08 to 3.689e-07 (8 values) | 8.895e-08 to 3.69e-07 (8 values) | 8.779e-08 to 3.678e-07 (8 values) | 8.783e-08 to 3.678e-07 (8 values) | 8.771e-08 to 3.677e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.745e-08 to 3.674e-07 (8 values) | 8.769e-08 to 3.677e-07 (8 values) | 8.889e-08 to 3.689e-07 (8 values) | 8.703e-08 to 3.67e-07 (8 values) |
| t_win | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.532e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.53e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.533e-08 to 3.653e-07 (8 values) | 8.535e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.528e-08 to 3.653e-07 (8 values) |
| t_win10 | 8.549e-08 to 3.655e-07 (8 values) | 8.554e-08 to 3.655e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.538e-08 to 3.654e-07 (8 values) | 8.536e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.545e-08 to 3.655e-07 (8 values) | 8.549e-08 to 3.655e-07 (8 values) | 8.535e-08 to 3.653e-07 (8 values) |
| t_g_stop90 | 8.594e-08 to 3.659e-07 (8 values) | 8.586e-08 to 3.659e-07 (8 values) | 8.562e-08 to 3.656e-07 (8 values) | 8.565e-08 to 3.656e-07 (8 values) | 8.564e-08 to 3.656e-07 (8 values) | 8.563e-08 to 3.656e-07 (8 values) | 8.563e-08 to 3.656e-07 (8 values) | 8.567e-08 to 3.656e-07 (8 values) | 8.594e-08 to 3.659e-07 (8 values) | 8.548e-08 to 3.655e-07 (8 values) |
| tr | 2.333e-10 to 2.483e-10 (12 values) | 2.118e-10 to 2.395e-10 (12 values) | 1.711e-10 to 1.928e-10 (12 values) | 1.779e-10 to 1.891e-10 (12 values) | 1.868e-10 to 1.974e-10 (12 values) | 1.768e-10 to 1.959e-10 (12 values) | 1.504e-10 to 1.629e-10 (12 values) | 1.549e-10 to 1.799e-10 (12 values) | 2.333e-10 to 2.483e-10 (12 values) | 1.39e-10 to 1.556e-10 (12 values) |
| tf | 1.624e-10 to 2.092e-10 (12 values) | 1.998e-10 to 2.475e-10 (12 values) | 1.488e-10 to 1.862e-10 (12 values) | 1.243e-10 to 1.601e-10 (12 values) | 1.165e-10 to 1.609e-10 (12 values) | 1.428e-10 to 1.876e-10 (12 values) | 1.322e-10 to 1.629e-10 (12 values) | 1.634e-10 to 1.972e-10 (12 values) | 1.624e-10 to 2.092e-10 (12 values) | 1.216e-10 to 1.543e-10 (12 values) |
| ph_rise | 1.916e-10 | 1.732e-10 | 1.4e-10 | 1.475e-10 | 1.552e-10 | 1.452e-10 | 1.231e-10 | 1.254e-10 | 1.916e-10 | 1.139e-10 |
| win_rise | 2.736e-10 | 2.399e-10 | 1.95e-10 | 2.111e-10 | 2.228e-10 | 2.048e-10 | 1.729e-10 | 1.718e-10 | 2.736e-10 | 1.589e-10 |
| win_delay | 3.32e-10 | 2.918e-10 | 2.243e-10 | 2.489e-10 | 2.611e-10 | 2.347e-10 | 2.182e-10 | 2.074e-10 | 3.32e-10 | 1.779e-10 |
| isup | -1.836e-05 | -1.887e-05 | -2.037e-05 | -1.833e-05 | -2.04e-05 | -2.112e-05 | -2.067e-05 | -2.226e-05 | -1.836e-05 | -2.66e-05 |
| ph_start | 1.62 | 3.261e-06 | 9.557e-05 | 1.41e-07 | 3.046e-09 | 1.8 | 7.709e-08 | 1.8 | 1.62 | 0.0001625 |
| margin_xy_a | 0.7197 / 0.7197 | 0.6641 / 0.6641 | 0.5214 / 0.5214 | 0.6216 / 0.6216 | 0.7995 / 0.7995 | 0.6618 / 0.6618 | 0.7089 / 0.7089 | 0.5955 / 0.5955 | 0.7197 / 0.7197 | 0.5861 / 0.5861 |
| margin_xy_b | 0.7226 / 0.7226 | 0.6543 / 0.6543 | 0.491 / 0.491 | 0.6076 / 0.6076 | 0.8187 / 0.8187 | 0.6577 / 0.6577 | 0.7162 / 0.7162 | 0.5895 / 0.5895 | 0.7226 / 0.7226 | 0.5849 / 0.5849 |
| margin_gate_a | 0.8096 / 0.8096 | 0.8095 / 0.8095 | 0.8094 / 0.8094 | 0.8096 / 0.8096 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8995 / 0.8995 | 0.8096 / 0.8096 | 0.9892 / 0.9892 |
| margin_gate_b | 0.8097 / 0.8097 | 0.8097 / 0.8097 | 0.8095 / 0.8095 | 0.8097 / 0.8097 | 0.8997 / 0.8997 | 0.8996 / 0.8996 | 0.8997 / 0.8997 | 0.8995 / 0.8995 | 0.8097 / 0.8097 | 0.9894 / 0.9894 |
| margin_x | 0.7837 / 0.7837 | 0.7748 / 0.7748 | 0.7582 / 0.7582 | 0.7788 / 0.7788 | 0.8143 / 0.8143 | 0.7942 / 0.7942 | 0.8256 / 0.8256 | 0.8317 / 0.8317 | 0.7837 / 0.7837 | 0.8194 / 0.8194 |
| t_nov_open_min | 1.093 | 1.099 | 0.7904 | 0.8104 | 0.773 | 0.797 | 0.6681 | 0.7309 | 1.093 | 0.5648 |
| t_nov_open_max | 1.104 | 1.107 | 0.7953 | 0.8193 | 0.7873 | 0.8051 | 0.6726 | 0.7339 | 1.104 | 0.5682 |
| t_nov_close_min | 1.138 | 1.265 | 0.8964 | 0.8652 | 0.7834 | 0.8773 | 0.6996 | 0.8335 | 1.138 | 0.6239 |
| t_nov_close_max | 1.138 | 1.265 | 0.8964 | 0.8652 | 0.7835 | 0.8774 | 0.6996 | 0.8335 | 1.138 | 0.6239 |
| skew_g_max | 0.0018 | 0.0085 | 0.0088 | 0.0045 | 0.0021 | 0.00674 | 0.00982 | 0.0183 | 0.0018 | 0.0122 |
| skew_x_max | 0.0008 | 0.0115 | 0.0106 | 0.0047 | 0.0018 | 0.0078 | 0.011 | 0.02012 | 0.0008 | 0.01302 |
| skew_y_max | 0.00187 | 0.0117 | 0.0108 | 0.0055 | 0.00113 | 0.0078 | 0.01101 | 0.0203 | 0.00187 | 0.013 |
| yb_to_xb_min | 0.2239 | 0.2159 | 0.1531 | 0.1664 | 0.171 | 0.1597 | 0.1498 | 0.1514 | 0.2239 | 0.1196 |
| xb_to_xa_min | 0.3461 | 0.3347 | 0.2336 | 0.2598 | 0.2135 | 0.2099 | 0.2019 | 0.2199 | 0.3461 | 0.1434 |
| xa_to_ya_min | 0.2572 | 0.2161 | 0.1113 | 0.1297 | 0.1731 | 0.14 | 0.1325 | 0.1213 | 0.2572 | 0.08259 |
| y_lag_max | 0.8802 | 0.8907 | 0.6422 | 0.6528 | 0.6163 | 0.6454 | 0.5228 | 0.5825 | 0.8802 | 0.4486 |
| y_gap_max | 0.8576 | 0.8094 | 0.5359 | 0.589 | 0.6045 | 0.5582 | 0.515 | 0.5285 | 0.8576 | 0.3843 |
| win_lead_min | 0.6401 | 0.5719 | 0.3877 | 0.414 | 0.4282 | 0.3936 | 0.3809 | 0.3808 | 0.6401 | 0.2844 |
| win_clear_min | 0.435 | 0.3258 | 0.2063 | 0.2602 | 0.2761 | 0.2134 | 0.2185 | 0.1829 | 0.435 | 0.1344 |
| edge_10_90_max | 0.2483 | 0.2475 | 0.1928 | 0.1891 | 0.1974 | 0.1959 | 0.1629 | 0.1972 | 0.2483 | 0.1556 |
| ph_edge | 0.1916 | 0.1732 | 0.14 | 0.1475 | 0.1552 | 0.1452 | 0.1231 | 0.1254 | 0.1916 | 0.1139 |
| win_edge | 0.2736 | 0.2399 | 0.195 | 0.2111 | 0.2228 | 0.2048 | 0.1729 | 0.1718 | 0.2736 | 0.1589 |
| win_rise_delay | 0.332 | 0.2918 | 0.2243 | 0.2489 | 0.2611 | 0.2347 | 0.2182 | 0.2074 | 0.332 | 0.1779 |
| supply_current | 18.36 | 18.87 | 20.37 | 18.33 | 20.4 | 21.12 | 20.67 | 22.26 | 18.36 | 26.6 |
| start_a | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 0 |

## switch

Bench `switch`, gate switch of sith_cell. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| ms_at_400 | 2.595 | 2.052 | 2.701 | 3.79 | 4.321 | 3.274 | 3.773 | 2.88 | 2.595 | 3.984 |
| ms_at_450 | 2.238 | 1.822 | 2.447 | 3.36 | 4.021 | 3.074 | 3.459 | 2.673 | 2.238 | 3.818 |
| ms_at_500 | 1.863 | 1.58 | 2.179 | 2.905 | 3.704 | 2.863 | 3.126 | 2.457 | 1.863 | 3.643 |
| ms_at_550 | 1.471 | 1.326 | 1.898 | 2.427 | 3.369 | 2.642 | 2.773 | 2.229 | 1.471 | 3.457 |
| ms_at_600 | 1.07 | 1.062 | 1.606 | 1.931 | 3.015 | 2.41 | 2.399 | 1.992 | 1.07 | 3.264 |
| ms_at_650 | 0.6831 | 0.7946 | 1.309 | 1.426 | 2.641 | 2.166 | 2.005 | 1.747 | 0.6831 | 3.063 |
| ms_at_700 | 0.3553 | 0.5425 | 1.017 | 0.9385 | 2.248 | 1.91 | 1.592 | 1.495 | 0.3553 | 2.858 |
| ms_at_750 | 0.1401 | 0.3336 | 0.7518 | 0.5188 | 1.837 | 1.643 | 1.17 | 1.243 | 0.1401 | 2.651 |
| ms_at_800 | 0.04142 | 0.1963 | 0.5402 | 0.2283 | 1.411 | 1.37 | 0.762 | 0.9962 | 0.04142 | 2.441 |
| ms_at_850 | 0.01104 | 0.138 | 0.4075 | 0.08666 | 0.9856 | 1.097 | 0.4196 | 0.7706 | 0.01104 | 2.226 |
| ms_at_900 | 0.006903 | 0.1404 | 0.3575 | 0.05187 | 0.5929 | 0.8389 | 0.205 | 0.5907 | 0.006903 | 2.002 |
| ms_at_950 | 0.01429 | 0.1776 | 0.3693 | 0.077 | 0.2888 | 0.6178 | 0.1349 | 0.481 | 0.01429 | 1.768 |
| ms_at_1000 | 0.03541 | 0.2315 | 0.4153 | 0.1379 | 0.1172 | 0.4603 | 0.1621 | 0.4454 | 0.03541 | 1.524 |
| gate_v_at_10 | 0.5433 | 0.429 | 0.3984 | 0.5126 | 0.5004 | 0.386 | 0.5555 | 0.4414 | 0.5433 | 0.3984 |
| gate_v_at_110 | 0.6367 | 0.5564 | 0.5255 | 0.6059 | 0.5936 | 0.5131 | 0.6491 | 0.5689 | 0.6367 | 0.5255 |

## clamp

Bench `clamp`, input clamp of sith_ggi in the channel. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| after_low_1 | 0.147 | 0.07534 | 0.03473 | 0.02569 | 0.05613 | 0.07866 | 0.03197 | 0.04766 | 0.04311 | 0.07452 |
| after_low_2 | 0.07859 | 0.1077 | 0.09778 | 0.05109 | 0.05365 | 0.07805 | 0.06152 | 0.02376 | 0.05227 | 0.1869 |
| after_low_3 | 0.002452 | 0.0003929 | 0.01337 | 0.00667 | -0.001825 | 0.01107 | 2.333e-05 | 0.01049 | 0.005464 | 0.00085 |
| after_high_1 | -0.01316 | -0.02398 | -0.00206 | 0.003267 | -0.004219 | -0.0134 | -0.002942 | -0.0107 | 0.003639 | -0.03057 |
| after_high_2 | -0.045 | -0.03801 | -0.02346 | -0.02258 | -0.02244 | -0.02649 | -0.02414 | -0.02618 | -0.03667 | -0.03477 |
| after_high_3 | 0.0003167 | 0.0004444 | 0.000624 | 0.0005815 | -7.448e-05 | 0.0006563 | 6.418e-05 | 0.0003372 | 0.0001026 | 0.0006692 |

## dacsteps

Bench `dacsteps`, steps of sith_dac over its 63 code transitions, with sith_bias. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| step_max | 0.1002 | 0.1048 | 0.1409 | 0.1311 | 0.1323 | 0.137 | 0.1004 | 0.1091 | 0.1018 | 0.1395 |
| step_min | 0.09925 | 0.1043 | 0.1403 | 0.1305 | 0.1321 | 0.1366 | 0.1001 | 0.1088 | 0.1008 | 0.1392 |
| step_max_from_code | 2 | 0 | 0 | 54 | 20 | 8 | 0 | 4 | 0 | 0 |
| lsb | 0.1001 | 0.1048 | 0.1409 | 0.1311 | 0.1323 | 0.137 | 0.1004 | 0.1091 | 0.1017 | 0.1395 |
| dnl_max | 0.008741 | 0.004633 | 0.003866 | 0.00434 | 0.002033 | 0.002536 | 0.0032 | 0.002861 | 0.008851 | 0.001981 |
| y_spread | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
