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
| crossover_a | 1.895e+07 / 8.951e+07 / 1.386e+08 | 1.422e+07 / 7.03e+07 / 1.144e+08 | 1.473e+07 / 6.985e+07 / 1.101e+08 | 1.93e+07 / 8.911e+07 / 1.401e+08 | 1.935e+07 / 9.149e+07 / 1.478e+08 | 1.432e+07 / 7.142e+07 / 1.16e+08 | 1.934e+07 / 8.94e+07 / 1.433e+08 | 1.463e+07 / 6.967e+07 / 1.122e+08 | 1.93e+07 / 8.634e+07 / 1.266e+08 | 1.399e+07 / 7.197e+07 / 1.196e+08 |
| phase_at_a | -119.9 / -123.9 / -127.9 | -116.5 / -121.5 / -123.6 | -115.9 / -120.2 / -121.3 | -118.6 / -121.3 / -122.5 | -118.1 / -120.2 / -121.1 | -113.1 / -119.2 / -120.3 | -120.3 / -122.8 / -124 | -117.8 / -121.6 / -122.7 | -120.3 / -124.9 / -128.1 | -109.7 / -118.6 / -119.7 |
| crossover_b | 1.895e+07 / 8.952e+07 / 1.386e+08 | 1.422e+07 / 7.031e+07 / 1.144e+08 | 1.473e+07 / 6.985e+07 / 1.101e+08 | 1.93e+07 / 8.912e+07 / 1.401e+08 | 1.936e+07 / 9.149e+07 / 1.478e+08 | 1.432e+07 / 7.142e+07 / 1.16e+08 | 1.934e+07 / 8.941e+07 / 1.433e+08 | 1.464e+07 / 6.967e+07 / 1.122e+08 | 1.93e+07 / 8.635e+07 / 1.266e+08 | 1.4e+07 / 7.198e+07 / 1.196e+08 |
| phase_at_b | -119.9 / -123.9 / -127.9 | -116.5 / -121.5 / -123.6 | -115.9 / -120.2 / -121.3 | -118.6 / -121.3 / -122.5 | -118.1 / -120.2 / -121.1 | -113.1 / -119.2 / -120.3 | -120.3 / -122.8 / -124 | -117.8 / -121.6 / -122.7 | -120.3 / -124.9 / -128.1 | -109.7 / -118.6 / -119.7 |
| level_ua | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 |
| pm_a | 60.08 / 56.09 / 52.1 | 63.49 / 58.45 / 56.43 | 64.15 / 59.81 / 58.72 | 61.4 / 58.67 / 57.49 | 61.89 / 59.81 / 58.89 | 66.94 / 60.85 / 59.7 | 59.74 / 57.23 / 55.99 | 62.17 / 58.45 / 57.29 | 59.71 / 55.06 / 51.86 | 70.35 / 61.41 / 60.27 |
| pm_b | 60.07 / 56.09 / 52.1 | 63.49 / 58.45 / 56.43 | 64.15 / 59.81 / 58.72 | 61.4 / 58.67 / 57.49 | 61.89 / 59.81 / 58.89 | 66.94 / 60.85 / 59.7 | 59.74 / 57.23 / 55.99 | 62.17 / 58.45 / 57.29 | 59.71 / 55.06 / 51.86 | 70.34 / 61.41 / 60.27 |
| pm | 52.1 to 60.08 (6 values) | 56.43 to 63.49 (6 values) | 58.72 to 64.15 (6 values) | 57.49 to 61.4 (6 values) | 58.89 to 61.89 (6 values) | 59.7 to 66.94 (6 values) | 55.99 to 59.74 (6 values) | 57.29 to 62.17 (6 values) | 51.86 to 59.71 (6 values) | 60.27 to 70.35 (6 values) |
| ugf_a | 18.95 / 89.51 / 138.6 | 14.22 / 70.3 / 114.4 | 14.73 / 69.85 / 110.1 | 19.3 / 89.11 / 140.1 | 19.35 / 91.49 / 147.8 | 14.32 / 71.42 / 116 | 19.34 / 89.4 / 143.3 | 14.63 / 69.67 / 112.2 | 19.3 / 86.34 / 126.6 | 13.99 / 71.97 / 119.6 |
| ugf_b | 18.95 / 89.52 / 138.6 | 14.22 / 70.31 / 114.4 | 14.73 / 69.85 / 110.1 | 19.3 / 89.12 / 140.1 | 19.36 / 91.49 / 147.8 | 14.32 / 71.42 / 116 | 19.34 / 89.41 / 143.3 | 14.64 / 69.67 / 112.2 | 19.3 / 86.35 / 126.6 | 14 / 71.97 / 119.6 |

## comparator

Bench `comparator`, transimpedance stage of sith_cmp. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| crossover | 2.019e+07 | 1.42e+07 | 1.485e+07 | 2.054e+07 | 2.106e+07 | 1.521e+07 | 1.972e+07 | 1.409e+07 | 1.858e+07 | 1.622e+07 |
| phase_at | -82.7 | -83.35 | -81.01 | -81.81 | -83.98 | -82.89 | -83.11 | -82.4 | -80.12 | -83.93 |
| peak_gain | 17.88 | 17.2 | 14.58 | 15.28 | 16.8 | 15.88 | 16.61 | 15.88 | 15.37 | 16.67 |
| pm | 97.3 | 96.65 | 98.99 | 98.19 | 96.02 | 97.11 | 96.89 | 97.6 | 99.88 | 96.07 |
| ugf | 20.19 | 14.2 | 14.85 | 20.54 | 21.06 | 15.21 | 19.72 | 14.09 | 18.58 | 16.22 |
| loop_gain_db | 17.88 | 17.2 | 14.58 | 15.28 | 16.8 | 15.88 | 16.61 | 15.88 | 15.37 | 16.67 |

## clk

Bench `clk`, phase sequence of sith_clk. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| tclk | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 |
| ph_after | 2.273e-09 to 1.62 (8 values) | 3.261e-06 to 1.62 (8 values) | 9.558e-05 to 1.62 (8 values) | 1.41e-07 to 1.62 (8 values) | 3.046e-09 to 1.8 (8 values) | 6.117e-06 to 1.8 (8 values) | 7.709e-08 to 1.8 (8 values) | 6.668e-05 to 1.8 (8 values) | 2.273e-09 to 1.62 (8 values) | 0.0001625 to 1.98 (8 values) |
| t_g_stop | 8.605e-08 to 3.66e-07 (8 values) | 8.598e-08 to 3.66e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.576e-08 to 3.657e-07 (8 values) | 8.605e-08 to 3.66e-07 (8 values) | 8.556e-08 to 3.656e-07 (8 values) |
| t_gn_stop | 8.605e-08 to 3.66e-07 (8 values) | 8.598e-08 to 3.66e-07 (8 values) | 8.57e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.571e-08 to 3.657e-07 (8 values) | 8.576e-08 to 3.657e-07 (8 values) | 8.605e-08 to 3.66e-07 (8 values) | 8.556e-08 to 3.656e-07 (8 values) |
| t_y_start | 8.693e-08 to 3.669e-07 (8 values) | 8.687e-08 to 3.669e-07 (8 values) | 8.635e-08 to 3.664e-07 (8 values) | 8.637e-08 to 3.664e-07 (8 values) | 8.632e-08 to 3.663e-07 (8 values) | 8.637e-08 to 3.663e-07 (8 values) | 8.623e-08 to 3.663e-07 (8 values) | 8.634e-08 to 3.663e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.6e-08 to 3.66e-07 (8 values) |
| t_yn_start | 8.693e-08 to 3.669e-07 (8 values) | 8.686e-08 to 3.669e-07 (8 values) | 8.634e-08 to 3.664e-07 (8 values) | 8.637e-08 to 3.664e-07 (8 values) | 8.633e-08 to 3.663e-07 (8 values) | 8.636e-08 to 3.663e-07 (8 values) | 8.623e-08 to 3.663e-07 (8 values) | 8.634e-08 to 3.663e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.601e-08 to 3.66e-07 (8 values) |
| t_x_start | 8.715e-08 to 3.671e-07 (8 values) | 8.708e-08 to 3.671e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.654e-08 to 3.665e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.653e-08 to 3.665e-07 (8 values) | 8.638e-08 to 3.664e-07 (8 values) | 8.649e-08 to 3.665e-07 (8 values) | 8.715e-08 to 3.671e-07 (8 values) | 8.612e-08 to 3.661e-07 (8 values) |
| t_xn_start | 8.715e-08 to 3.671e-07 (8 values) | 8.708e-08 to 3.671e-07 (8 values) | 8.651e-08 to 3.665e-07 (8 values) | 8.654e-08 to 3.665e-07 (8 values) | 8.649e-08 to 3.665e-07 (8 values) | 8.653e-08 to 3.665e-07 (8 values) | 8.637e-08 to 3.664e-07 (8 values) | 8.65e-08 to 3.665e-07 (8 values) | 8.715e-08 to 3.671e-07 (8 values) | 8.612e-08 to 3.661e-07 (8 values) |
| t_x_stop | 8.75e-08 to 3.675e-07 (8 values) | 8.746e-08 to 3.675e-07 (8 values) | 8.677e-08 to 3.667e-07 (8 values) | 8.683e-08 to 3.668e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.674e-08 to 3.668e-07 (8 values) | 8.661e-08 to 3.666e-07 (8 values) | 8.671e-08 to 3.667e-07 (8 values) | 8.75e-08 to 3.675e-07 (8 values) | 8.631e-08 to 3.663e-07 (8 values) |
| t_xn_stop | 8.75e-08 to 3.675e-07 (8 values) | 8.745e-08 to 3.675e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.683e-08 to 3.668e-07 (8 values) | 8.676e-08 to 3.667e-07 (8 values) | 8.673e-08 to 3.667e-07 (8 values) | 8.66e-08 to 3.666e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.75e-08 to 3.675e-07 (8 values) | 8.629e-08 to 3.663e-07 (8 values) |
| t_y_stop | 8.776e-08 to 3.678e-07 (8 values) | 8.767e-08 to 3.677e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.696e-08 to 3.669e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.674e-08 to 3.667e-07 (8 values) | 8.684e-08 to 3.668e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.639e-08 to 3.664e-07 (8 values) |
| t_yn_stop | 8.776e-08 to 3.678e-07 (8 values) | 8.769e-08 to 3.677e-07 (8 values) | 8.689e-08 to 3.669e-07 (8 values) | 8.696e-08 to 3.669e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.688e-08 to 3.669e-07 (8 values) | 8.675e-08 to 3.667e-07 (8 values) | 8.686e-08 to 3.669e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.64e-08 to 3.664e-07 (8 values) |
| t_g_start | 8.89e-08 to 3.689e-07 (8 values) | 8.894e-08 to 3.689e-07 (8 values) | 8.778e-08 to 3.678e-07 (8 values) | 8.783e-08 to 3.678e-07 (8 values) | 8.771e-08 to 3.677e-07 (8 values) | 8.775e-08 to 3.678e-07 (8 values) | 8.744e-08 to 3.674e-07 (8 values) | 8.767e-08 to 3.677e-07 (8 values) | 8.89e-08 to 3.689e-07 (8 values) | 8.701e-08 to 3.67e-07 (8 values) |
| t_gn_start | 8.889e-08 to 3.689e-07 (8 values) | 8.895e-08 to 3.69e-07 (8 values) | 8.779e-08 to 3.678e-07 (8 values) | 8.783e-08 to 3.678e-07 (8 values) | 8.771e-08 to 3.677e-07 (8 values) | 8.776e-08 to 3.678e-07 (8 values) | 8.745e-08 to 3.674e-07 (8 values) | 8.769e-08 to 3.677e-07 (8 values) | 8.889e-08 to 3.689e-07 (8 values) | 8.702e-08 to 3.67e-07 (8 values) |
| t_win | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.532e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.529e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.533e-08 to 3.653e-07 (8 values) | 8.535e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.528e-08 to 3.653e-07 (8 values) |
| t_win10 | 8.549e-08 to 3.655e-07 (8 values) | 8.554e-08 to 3.655e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.538e-08 to 3.654e-07 (8 values) | 8.536e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.545e-08 to 3.655e-07 (8 values) | 8.549e-08 to 3.655e-07 (8 values) | 8.535e-08 to 3.653e-07 (8 values) |
| t_g_stop90 | 8.594e-08 to 3.659e-07 (8 values) | 8.586e-08 to 3.659e-07 (8 values) | 8.562e-08 to 3.656e-07 (8 values) | 8.565e-08 to 3.656e-07 (8 values) | 8.564e-08 to 3.656e-07 (8 values) | 8.563e-08 to 3.656e-07 (8 values) | 8.563e-08 to 3.656e-07 (8 values) | 8.567e-08 to 3.656e-07 (8 values) | 8.594e-08 to 3.659e-07 (8 values) | 8.548e-08 to 3.655e-07 (8 values) |
| tr | 2.33e-10 to 2.479e-10 (12 values) | 2.116e-10 to 2.391e-10 (12 values) | 1.708e-10 to 1.923e-10 (12 values) | 1.777e-10 to 1.887e-10 (12 values) | 1.865e-10 to 1.97e-10 (12 values) | 1.765e-10 to 1.955e-10 (12 values) | 1.502e-10 to 1.625e-10 (12 values) | 1.543e-10 to 1.793e-10 (12 values) | 2.33e-10 to 2.479e-10 (12 values) | 1.385e-10 to 1.551e-10 (12 values) |
| tf | 1.622e-10 to 2.088e-10 (12 values) | 1.995e-10 to 2.471e-10 (12 values) | 1.485e-10 to 1.858e-10 (12 values) | 1.237e-10 to 1.594e-10 (12 values) | 1.161e-10 to 1.601e-10 (12 values) | 1.425e-10 to 1.87e-10 (12 values) | 1.319e-10 to 1.623e-10 (12 values) | 1.631e-10 to 1.967e-10 (12 values) | 1.622e-10 to 2.088e-10 (12 values) | 1.212e-10 to 1.537e-10 (12 values) |
| ph_rise | 1.913e-10 | 1.727e-10 | 1.393e-10 | 1.472e-10 | 1.549e-10 | 1.447e-10 | 1.225e-10 | 1.247e-10 | 1.913e-10 | 1.131e-10 |
| win_rise | 2.735e-10 | 2.399e-10 | 1.948e-10 | 2.11e-10 | 2.226e-10 | 2.047e-10 | 1.728e-10 | 1.715e-10 | 2.735e-10 | 1.586e-10 |
| win_delay | 3.319e-10 | 2.916e-10 | 2.241e-10 | 2.486e-10 | 2.609e-10 | 2.345e-10 | 2.179e-10 | 2.07e-10 | 3.319e-10 | 1.777e-10 |
| isup | -1.836e-05 | -1.887e-05 | -2.036e-05 | -1.833e-05 | -2.039e-05 | -2.111e-05 | -2.066e-05 | -2.226e-05 | -1.836e-05 | -2.658e-05 |
| ph_start | 1.62 | 3.261e-06 | 9.557e-05 | 1.41e-07 | 3.046e-09 | 1.8 | 7.709e-08 | 1.8 | 1.62 | 0.0001625 |
| margin_xy_a | 0.7103 / 0.7103 | 0.6531 / 0.6531 | 0.4899 / 0.4899 | 0.6007 / 0.6007 | 0.7955 / 0.7955 | 0.6617 / 0.6617 | 0.7001 / 0.7001 | 0.5737 / 0.5737 | 0.7103 / 0.7103 | 0.5594 / 0.5594 |
| margin_xy_b | 0.7121 / 0.7121 | 0.6538 / 0.6538 | 0.4887 / 0.4887 | 0.6007 / 0.6007 | 0.799 / 0.799 | 0.6643 / 0.6643 | 0.6967 / 0.6967 | 0.5737 / 0.5737 | 0.7121 / 0.7121 | 0.5626 / 0.5626 |
| margin_gate_a | 0.8096 / 0.8096 | 0.8095 / 0.8095 | 0.8094 / 0.8094 | 0.8096 / 0.8096 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8995 / 0.8995 | 0.8994 / 0.8994 | 0.8096 / 0.8096 | 0.9892 / 0.9892 |
| margin_gate_b | 0.8097 / 0.8097 | 0.8097 / 0.8097 | 0.8095 / 0.8095 | 0.8097 / 0.8097 | 0.8997 / 0.8997 | 0.8996 / 0.8996 | 0.8997 / 0.8997 | 0.8995 / 0.8995 | 0.8097 / 0.8097 | 0.9894 / 0.9894 |
| margin_x | 0.7819 / 0.7819 | 0.7747 / 0.7747 | 0.7498 / 0.7498 | 0.7764 / 0.7764 | 0.8084 / 0.8084 | 0.7951 / 0.7951 | 0.8262 / 0.8262 | 0.8265 / 0.8265 | 0.7819 / 0.7819 | 0.8133 / 0.8133 |
| t_nov_open_min | 1.093 | 1.099 | 0.7901 | 0.8102 | 0.7727 | 0.7967 | 0.6678 | 0.7305 | 1.093 | 0.5644 |
| t_nov_open_max | 1.104 | 1.107 | 0.7951 | 0.8191 | 0.7875 | 0.805 | 0.6724 | 0.7337 | 1.104 | 0.5679 |
| t_nov_close_min | 1.138 | 1.265 | 0.8964 | 0.8656 | 0.7836 | 0.8774 | 0.6997 | 0.8335 | 1.138 | 0.6239 |
| t_nov_close_max | 1.138 | 1.266 | 0.8964 | 0.8656 | 0.7837 | 0.8774 | 0.6997 | 0.8335 | 1.138 | 0.624 |
| skew_g_max | 0.0019 | 0.0084 | 0.00871 | 0.0046 | 0.00191 | 0.0067 | 0.0098 | 0.01821 | 0.0019 | 0.01211 |
| skew_x_max | 0.0009 | 0.01142 | 0.01052 | 0.0049 | 0.0017 | 0.0078 | 0.011 | 0.0201 | 0.0009 | 0.013 |
| skew_y_max | 0.002 | 0.0116 | 0.0107 | 0.0057 | 0.001 | 0.0078 | 0.011 | 0.0202 | 0.002 | 0.013 |
| yb_to_xb_min | 0.2237 | 0.2157 | 0.1527 | 0.1662 | 0.1707 | 0.1594 | 0.1496 | 0.1511 | 0.2237 | 0.1192 |
| xb_to_xa_min | 0.3462 | 0.3343 | 0.2336 | 0.2599 | 0.2132 | 0.2098 | 0.2019 | 0.2199 | 0.3462 | 0.1434 |
| xa_to_ya_min | 0.2571 | 0.2161 | 0.1112 | 0.1295 | 0.173 | 0.1399 | 0.1323 | 0.1211 | 0.2571 | 0.0824 |
| y_lag_max | 0.8804 | 0.8912 | 0.6423 | 0.6529 | 0.6167 | 0.6456 | 0.5228 | 0.5826 | 0.8804 | 0.4487 |
| y_gap_max | 0.8573 | 0.8088 | 0.5353 | 0.5883 | 0.6039 | 0.5577 | 0.5144 | 0.528 | 0.8573 | 0.3836 |
| win_lead_min | 0.64 | 0.5717 | 0.3875 | 0.4138 | 0.428 | 0.3933 | 0.3806 | 0.3805 | 0.64 | 0.2839 |
| win_clear_min | 0.4352 | 0.3258 | 0.2065 | 0.2606 | 0.2765 | 0.2134 | 0.2187 | 0.1828 | 0.4352 | 0.1344 |
| edge_10_90_max | 0.2479 | 0.2471 | 0.1923 | 0.1887 | 0.197 | 0.1955 | 0.1625 | 0.1967 | 0.2479 | 0.1551 |
| ph_edge | 0.1913 | 0.1727 | 0.1393 | 0.1472 | 0.1549 | 0.1447 | 0.1225 | 0.1247 | 0.1913 | 0.1131 |
| win_edge | 0.2735 | 0.2399 | 0.1948 | 0.211 | 0.2226 | 0.2047 | 0.1728 | 0.1715 | 0.2735 | 0.1586 |
| win_rise_delay | 0.3319 | 0.2916 | 0.2241 | 0.2486 | 0.2609 | 0.2345 | 0.2179 | 0.207 | 0.3319 | 0.1777 |
| supply_current | 18.36 | 18.87 | 20.36 | 18.33 | 20.39 | 21.11 | 20.66 | 22.26 | 18.36 | 26.58 |
| start_a | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 0 |

## switch

Bench `switch`, gate switch of sith_cell. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| ms_at_400 | 5.439 | 4.234 | 5.196 | 10.01 | 9.382 | 6.604 | 8.221 | 5.817 | 5.439 | 7.475 |
| ms_at_450 | 4.713 | 3.776 | 4.717 | 8.928 | 8.774 | 6.213 | 7.588 | 5.415 | 4.713 | 7.192 |
| ms_at_500 | 3.948 | 3.296 | 4.211 | 7.774 | 8.119 | 5.799 | 6.905 | 4.991 | 3.948 | 6.887 |
| ms_at_550 | 3.149 | 2.796 | 3.681 | 6.541 | 7.416 | 5.361 | 6.168 | 4.545 | 3.149 | 6.561 |
| ms_at_600 | 2.329 | 2.278 | 3.133 | 5.234 | 6.661 | 4.898 | 5.377 | 4.079 | 2.329 | 6.215 |
| ms_at_650 | 1.529 | 1.755 | 2.578 | 3.871 | 5.855 | 4.412 | 4.531 | 3.597 | 1.529 | 5.851 |
| ms_at_700 | 0.8392 | 1.252 | 2.039 | 2.522 | 4.997 | 3.903 | 3.634 | 3.109 | 0.8392 | 5.476 |
| ms_at_750 | 0.3646 | 0.8121 | 1.546 | 1.35 | 4.091 | 3.376 | 2.705 | 2.624 | 0.3646 | 5.093 |
| ms_at_800 | 0.1253 | 0.4909 | 1.147 | 0.5711 | 3.148 | 2.841 | 1.792 | 2.154 | 0.1253 | 4.705 |
| ms_at_850 | 0.0365 | 0.3229 | 0.8824 | 0.2169 | 2.2 | 2.312 | 1.008 | 1.72 | 0.0365 | 4.309 |
| ms_at_900 | 0.01591 | 0.2934 | 0.767 | 0.1178 | 1.325 | 1.815 | 0.4979 | 1.355 | 0.01591 | 3.899 |
| ms_at_950 | 0.0258 | 0.3545 | 0.7711 | 0.1475 | 0.6546 | 1.382 | 0.3031 | 1.101 | 0.0258 | 3.472 |
| ms_at_1000 | 0.06383 | 0.4614 | 0.8492 | 0.2584 | 0.2799 | 1.055 | 0.3243 | 0.979 | 0.06383 | 3.034 |
| gate_v_at_10 | 0.543 | 0.4287 | 0.3982 | 0.5123 | 0.5002 | 0.3858 | 0.5552 | 0.4412 | 0.543 | 0.3982 |
| gate_v_at_110 | 0.6363 | 0.556 | 0.5252 | 0.6055 | 0.5933 | 0.5128 | 0.6485 | 0.5685 | 0.6363 | 0.5252 |

## clamp

Bench `clamp`, input clamp of sith_ggi in the channel. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| after_low_1 | 0.6914 | 0.4122 | 0.2307 | 0.2358 | 0.3623 | 0.3927 | 0.3466 | 0.2705 | 0.3552 | 0.36 |
| after_low_2 | 0.1917 | 0.2838 | 0.1951 | 0.09514 | 0.1214 | 0.1828 | 0.1608 | 0.08496 | 0.09387 | 0.312 |
| after_low_3 | 0.0009909 | -0.000687 | -0.0004411 | 0.0002415 | -0.0001404 | -0.0007629 | -0.001463 | -0.0005106 | 0.0002623 | -0.0007133 |
| after_high_1 | -0.1378 | -0.1638 | -0.09811 | -0.07791 | -0.1124 | -0.1387 | -0.1 | -0.1213 | -0.06577 | -0.1995 |
| after_high_2 | -0.1458 | -0.09187 | -0.04513 | -0.03914 | -0.04975 | -0.0631 | -0.04748 | -0.05609 | -0.1108 | -0.09706 |
| after_high_3 | 0.0002525 | 0.000631 | 0.0009863 | -0.000276 | 0.0003148 | 0.0009497 | 0.0002169 | 0.0005432 | 0.0003068 | 0.0009906 |
