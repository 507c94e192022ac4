# Crossings

The specification's ranges allow corners that the five sign-off corners do not reach, such as fast transistors at the low supply or skewed process at both ends of the temperature range. Each block's shortest bench is run once at these crossings on the schematic by tools/crossings.py (`make crossings`), outside CI, and every figure is recorded below. The runs use the library, benches and rows of signoff/sith.toml through a configuration of kind models that tools/crossings.py writes under build/crossings/, with one `signoff sim` per bench and crossing.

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

The rows judged were clamp_recovery_high, clamp_recovery_low, comparator_pm, loop_pm_a, loop_pm_b.

## loop

Bench `loop`, sampling loops of sith_core with sith_ggi and sith_bias. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| crossover_a | 2.074e+07 / 9.346e+07 / 1.413e+08 | 1.529e+07 / 7.395e+07 / 1.158e+08 | 1.574e+07 / 7.343e+07 / 1.107e+08 | 2.079e+07 / 9.325e+07 / 1.414e+08 | 2.09e+07 / 9.514e+07 / 1.488e+08 | 1.521e+07 / 7.469e+07 / 1.169e+08 | 2.11e+07 / 9.378e+07 / 1.45e+08 | 1.579e+07 / 7.367e+07 / 1.138e+08 | 2.092e+07 / 9.161e+07 / 1.307e+08 | 1.473e+07 / 7.473e+07 / 1.204e+08 |
| phase_at_a | -120.7 / -127.9 / -130.5 | -116.5 / -125.8 / -127.2 | -115.6 / -123.4 / -124.5 | -118.5 / -124.1 / -124.5 | -118.2 / -122.9 / -123.2 | -112.8 / -122 / -122.9 | -120.8 / -127 / -127.3 | -117.9 / -126 / -126.8 | -120.3 / -128.9 / -131.2 | -109.1 / -121.4 / -122.3 |
| crossover_b | 2.074e+07 / 9.346e+07 / 1.413e+08 | 1.529e+07 / 7.395e+07 / 1.158e+08 | 1.574e+07 / 7.343e+07 / 1.107e+08 | 2.079e+07 / 9.325e+07 / 1.414e+08 | 2.09e+07 / 9.514e+07 / 1.488e+08 | 1.521e+07 / 7.469e+07 / 1.169e+08 | 2.11e+07 / 9.378e+07 / 1.45e+08 | 1.579e+07 / 7.367e+07 / 1.138e+08 | 2.092e+07 / 9.161e+07 / 1.307e+08 | 1.473e+07 / 7.473e+07 / 1.204e+08 |
| phase_at_b | -120.7 / -127.9 / -130.5 | -116.5 / -125.8 / -127.2 | -115.6 / -123.4 / -124.5 | -118.5 / -124.1 / -124.5 | -118.2 / -122.9 / -123.2 | -112.8 / -122 / -122.9 | -120.8 / -127 / -127.3 | -117.9 / -126 / -126.8 | -120.3 / -128.9 / -131.2 | -109.1 / -121.4 / -122.3 |
| level_ua | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 | 0 / 50 / 100 |
| pm_a | 59.29 / 52.11 / 49.47 | 63.51 / 54.24 / 52.8 | 64.4 / 56.56 / 55.5 | 61.5 / 55.92 / 55.47 | 61.78 / 57.1 / 56.77 | 67.24 / 58.04 / 57.08 | 59.17 / 53.02 / 52.66 | 62.1 / 53.98 / 53.24 | 59.68 / 51.07 / 48.76 | 70.85 / 58.59 / 57.71 |
| pm_b | 59.29 / 52.11 / 49.47 | 63.51 / 54.24 / 52.8 | 64.4 / 56.56 / 55.5 | 61.5 / 55.92 / 55.47 | 61.78 / 57.1 / 56.77 | 67.24 / 58.04 / 57.08 | 59.17 / 53.02 / 52.66 | 62.1 / 53.98 / 53.24 | 59.68 / 51.07 / 48.76 | 70.85 / 58.59 / 57.71 |
| pm | 49.47 to 59.29 (6 values) | 52.8 to 63.51 (6 values) | 55.5 to 64.4 (6 values) | 55.47 to 61.5 (6 values) | 56.77 to 61.78 (6 values) | 57.08 to 67.24 (6 values) | 52.66 to 59.17 (6 values) | 53.24 to 62.1 (6 values) | 48.76 to 59.68 (6 values) | 57.71 to 70.85 (6 values) |
| ugf_a | 20.74 / 93.46 / 141.3 | 15.29 / 73.95 / 115.8 | 15.74 / 73.43 / 110.7 | 20.79 / 93.25 / 141.4 | 20.9 / 95.14 / 148.8 | 15.21 / 74.69 / 116.9 | 21.1 / 93.78 / 145 | 15.79 / 73.67 / 113.8 | 20.93 / 91.61 / 130.7 | 14.73 / 74.73 / 120.4 |
| ugf_b | 20.74 / 93.46 / 141.3 | 15.29 / 73.95 / 115.8 | 15.74 / 73.43 / 110.7 | 20.79 / 93.25 / 141.4 | 20.9 / 95.14 / 148.8 | 15.21 / 74.69 / 116.9 | 21.1 / 93.78 / 145 | 15.79 / 73.67 / 113.8 | 20.93 / 91.61 / 130.7 | 14.73 / 74.73 / 120.4 |

## comparator

Bench `comparator`, transimpedance stage of sith_cmp. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| crossover | 2.187e+07 | 1.534e+07 | 1.598e+07 | 2.21e+07 | 2.285e+07 | 1.653e+07 | 2.102e+07 | 1.503e+07 | 2.01e+07 | 1.747e+07 |
| phase_at | -83.4 | -84.02 | -81.64 | -82.38 | -84.63 | -83.8 | -83.66 | -83.12 | -80.8 | -85.11 |
| peak_gain | 18.76 | 18.08 | 15.37 | 16 | 17.62 | 16.93 | 17.37 | 16.8 | 16.18 | 18.1 |
| pm | 96.6 | 95.98 | 98.36 | 97.62 | 95.37 | 96.2 | 96.34 | 96.88 | 99.2 | 94.89 |
| ugf | 21.87 | 15.34 | 15.98 | 22.1 | 22.85 | 16.53 | 21.02 | 15.03 | 20.1 | 17.47 |
| loop_gain_db | 18.76 | 18.08 | 15.37 | 16 | 17.62 | 16.93 | 17.37 | 16.8 | 16.18 | 18.1 |

## clk

Bench `clk`, phase sequence of sith_clk. A figure printed up to three times is listed in the order printed, and one printed more often as its range.

| Figure | ss_cold | ss_hot | ff_hot_low_vdd | ff_cold_low_vdd | sf_cold | sf_hot | fs_cold | fs_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| tclk | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 | 4e-08 |
| ph_after | 2.273e-09 to 1.62 (8 values) | 3.261e-06 to 1.62 (8 values) | 9.558e-05 to 1.62 (8 values) | 1.41e-07 to 1.62 (8 values) | 3.046e-09 to 1.8 (8 values) | 6.117e-06 to 1.8 (8 values) | 7.709e-08 to 1.8 (8 values) | 6.668e-05 to 1.8 (8 values) | 2.273e-09 to 1.62 (8 values) | 0.0001625 to 1.98 (8 values) |
| t_g_stop | 8.606e-08 to 3.661e-07 (8 values) | 8.6e-08 to 3.66e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.577e-08 to 3.657e-07 (8 values) | 8.606e-08 to 3.661e-07 (8 values) | 8.557e-08 to 3.656e-07 (8 values) |
| t_gn_stop | 8.606e-08 to 3.661e-07 (8 values) | 8.6e-08 to 3.66e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.577e-08 to 3.657e-07 (8 values) | 8.606e-08 to 3.661e-07 (8 values) | 8.557e-08 to 3.656e-07 (8 values) |
| t_y_start | 8.606e-08 to 3.661e-07 (8 values) | 8.6e-08 to 3.66e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.577e-08 to 3.657e-07 (8 values) | 8.606e-08 to 3.661e-07 (8 values) | 8.557e-08 to 3.656e-07 (8 values) |
| t_yn_start | 8.606e-08 to 3.661e-07 (8 values) | 8.6e-08 to 3.66e-07 (8 values) | 8.572e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.574e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.573e-08 to 3.657e-07 (8 values) | 8.577e-08 to 3.657e-07 (8 values) | 8.606e-08 to 3.661e-07 (8 values) | 8.557e-08 to 3.656e-07 (8 values) |
| t_x_start | 8.733e-08 to 3.673e-07 (8 values) | 8.733e-08 to 3.674e-07 (8 values) | 8.666e-08 to 3.667e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.662e-08 to 3.666e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.648e-08 to 3.665e-07 (8 values) | 8.663e-08 to 3.666e-07 (8 values) | 8.733e-08 to 3.673e-07 (8 values) | 8.623e-08 to 3.662e-07 (8 values) |
| t_xn_start | 8.733e-08 to 3.673e-07 (8 values) | 8.733e-08 to 3.674e-07 (8 values) | 8.667e-08 to 3.667e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.662e-08 to 3.666e-07 (8 values) | 8.669e-08 to 3.667e-07 (8 values) | 8.648e-08 to 3.665e-07 (8 values) | 8.663e-08 to 3.666e-07 (8 values) | 8.733e-08 to 3.673e-07 (8 values) | 8.623e-08 to 3.662e-07 (8 values) |
| t_x_stop | 8.78e-08 to 3.678e-07 (8 values) | 8.784e-08 to 3.679e-07 (8 values) | 8.704e-08 to 3.67e-07 (8 values) | 8.706e-08 to 3.67e-07 (8 values) | 8.694e-08 to 3.669e-07 (8 values) | 8.699e-08 to 3.67e-07 (8 values) | 8.679e-08 to 3.668e-07 (8 values) | 8.695e-08 to 3.67e-07 (8 values) | 8.78e-08 to 3.678e-07 (8 values) | 8.648e-08 to 3.665e-07 (8 values) |
| t_xn_stop | 8.781e-08 to 3.678e-07 (8 values) | 8.784e-08 to 3.678e-07 (8 values) | 8.703e-08 to 3.67e-07 (8 values) | 8.706e-08 to 3.67e-07 (8 values) | 8.694e-08 to 3.669e-07 (8 values) | 8.698e-08 to 3.67e-07 (8 values) | 8.678e-08 to 3.668e-07 (8 values) | 8.693e-08 to 3.669e-07 (8 values) | 8.781e-08 to 3.678e-07 (8 values) | 8.647e-08 to 3.664e-07 (8 values) |
| t_y_stop | 8.848e-08 to 3.685e-07 (8 values) | 8.845e-08 to 3.685e-07 (8 values) | 8.747e-08 to 3.674e-07 (8 values) | 8.756e-08 to 3.675e-07 (8 values) | 8.743e-08 to 3.674e-07 (8 values) | 8.744e-08 to 3.675e-07 (8 values) | 8.717e-08 to 3.672e-07 (8 values) | 8.733e-08 to 3.673e-07 (8 values) | 8.848e-08 to 3.685e-07 (8 values) | 8.678e-08 to 3.668e-07 (8 values) |
| t_yn_stop | 8.848e-08 to 3.685e-07 (8 values) | 8.846e-08 to 3.685e-07 (8 values) | 8.748e-08 to 3.675e-07 (8 values) | 8.756e-08 to 3.675e-07 (8 values) | 8.743e-08 to 3.674e-07 (8 values) | 8.744e-08 to 3.675e-07 (8 values) | 8.718e-08 to 3.672e-07 (8 values) | 8.735e-08 to 3.673e-07 (8 values) | 8.848e-08 to 3.685e-07 (8 values) | 8.679e-08 to 3.668e-07 (8 values) |
| t_g_start | 8.966e-08 to 3.697e-07 (8 values) | 8.976e-08 to 3.698e-07 (8 values) | 8.841e-08 to 3.684e-07 (8 values) | 8.846e-08 to 3.684e-07 (8 values) | 8.825e-08 to 3.682e-07 (8 values) | 8.836e-08 to 3.684e-07 (8 values) | 8.79e-08 to 3.679e-07 (8 values) | 8.82e-08 to 3.682e-07 (8 values) | 8.966e-08 to 3.697e-07 (8 values) | 8.743e-08 to 3.674e-07 (8 values) |
| t_gn_start | 8.966e-08 to 3.697e-07 (8 values) | 8.977e-08 to 3.698e-07 (8 values) | 8.842e-08 to 3.684e-07 (8 values) | 8.847e-08 to 3.684e-07 (8 values) | 8.825e-08 to 3.682e-07 (8 values) | 8.837e-08 to 3.684e-07 (8 values) | 8.791e-08 to 3.679e-07 (8 values) | 8.822e-08 to 3.682e-07 (8 values) | 8.966e-08 to 3.697e-07 (8 values) | 8.745e-08 to 3.674e-07 (8 values) |
| t_win | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.532e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.529e-08 to 3.653e-07 (8 values) | 8.531e-08 to 3.653e-07 (8 values) | 8.533e-08 to 3.653e-07 (8 values) | 8.535e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.528e-08 to 3.653e-07 (8 values) |
| t_win10 | 8.549e-08 to 3.655e-07 (8 values) | 8.554e-08 to 3.655e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.538e-08 to 3.654e-07 (8 values) | 8.536e-08 to 3.654e-07 (8 values) | 8.539e-08 to 3.654e-07 (8 values) | 8.541e-08 to 3.654e-07 (8 values) | 8.545e-08 to 3.655e-07 (8 values) | 8.549e-08 to 3.655e-07 (8 values) | 8.535e-08 to 3.653e-07 (8 values) |
| t_g_stop90 | 8.596e-08 to 3.659e-07 (8 values) | 8.588e-08 to 3.659e-07 (8 values) | 8.563e-08 to 3.656e-07 (8 values) | 8.566e-08 to 3.657e-07 (8 values) | 8.565e-08 to 3.657e-07 (8 values) | 8.564e-08 to 3.656e-07 (8 values) | 8.564e-08 to 3.657e-07 (8 values) | 8.568e-08 to 3.657e-07 (8 values) | 8.596e-08 to 3.659e-07 (8 values) | 8.55e-08 to 3.655e-07 (8 values) |
| tr | 2.33e-10 to 2.488e-10 (12 values) | 2.116e-10 to 2.393e-10 (12 values) | 1.709e-10 to 1.928e-10 (12 values) | 1.777e-10 to 1.893e-10 (12 values) | 1.866e-10 to 1.978e-10 (12 values) | 1.765e-10 to 1.961e-10 (12 values) | 1.502e-10 to 1.63e-10 (12 values) | 1.543e-10 to 1.797e-10 (12 values) | 2.33e-10 to 2.488e-10 (12 values) | 1.385e-10 to 1.554e-10 (12 values) |
| tf | 1.623e-10 to 2.096e-10 (12 values) | 1.998e-10 to 2.494e-10 (12 values) | 1.489e-10 to 1.879e-10 (12 values) | 1.239e-10 to 1.601e-10 (12 values) | 1.163e-10 to 1.61e-10 (12 values) | 1.428e-10 to 1.893e-10 (12 values) | 1.32e-10 to 1.634e-10 (12 values) | 1.633e-10 to 1.991e-10 (12 values) | 1.623e-10 to 2.096e-10 (12 values) | 1.215e-10 to 1.557e-10 (12 values) |
| ph_rise | 1.913e-10 | 1.726e-10 | 1.392e-10 | 1.472e-10 | 1.549e-10 | 1.446e-10 | 1.225e-10 | 1.246e-10 | 1.913e-10 | 1.131e-10 |
| win_rise | 2.735e-10 | 2.399e-10 | 1.948e-10 | 2.11e-10 | 2.226e-10 | 2.047e-10 | 1.728e-10 | 1.715e-10 | 2.735e-10 | 1.586e-10 |
| win_delay | 3.319e-10 | 2.916e-10 | 2.241e-10 | 2.486e-10 | 2.609e-10 | 2.345e-10 | 2.179e-10 | 2.07e-10 | 3.319e-10 | 1.777e-10 |
| isup | -1.836e-05 | -1.886e-05 | -2.036e-05 | -1.832e-05 | -2.04e-05 | -2.113e-05 | -2.066e-05 | -2.225e-05 | -1.836e-05 | -2.664e-05 |
| ph_start | 1.62 | 3.261e-06 | 9.557e-05 | 1.41e-07 | 3.046e-09 | 1.8 | 7.709e-08 | 1.8 | 1.62 | 0.0001625 |
| margin_xy_a | 0.8098 / 0.8098 | 0.8097 / 0.8097 | 0.8092 / 0.8092 | 0.8097 / 0.8097 | 0.8998 / 0.8998 | 0.8996 / 0.8996 | 0.8997 / 0.8997 | 0.8953 / 0.8953 | 0.8098 / 0.8098 | 0.9841 / 0.9841 |
| margin_xy_b | 0.8097 / 0.8097 | 0.8096 / 0.8096 | 0.8092 / 0.8092 | 0.8097 / 0.8097 | 0.8997 / 0.8997 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8953 / 0.8953 | 0.8097 / 0.8097 | 0.9841 / 0.9841 |
| margin_gate_a | 0.8097 / 0.8097 | 0.8096 / 0.8096 | 0.8095 / 0.8095 | 0.8097 / 0.8097 | 0.8997 / 0.8997 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8995 / 0.8995 | 0.8097 / 0.8097 | 0.9893 / 0.9893 |
| margin_gate_b | 0.8097 / 0.8097 | 0.8096 / 0.8096 | 0.8095 / 0.8095 | 0.8097 / 0.8097 | 0.8997 / 0.8997 | 0.8996 / 0.8996 | 0.8996 / 0.8996 | 0.8995 / 0.8995 | 0.8097 / 0.8097 | 0.9893 / 0.9893 |
| margin_x | 0.8059 / 0.8059 | 0.8061 / 0.8061 | 0.8017 / 0.8017 | 0.8034 / 0.8034 | 0.8694 / 0.8694 | 0.8763 / 0.8763 | 0.8841 / 0.8841 | 0.8889 / 0.8889 | 0.8059 / 0.8059 | 0.9403 / 0.9403 |
| t_nov_open_min | 1.253 | 1.323 | 0.9372 | 0.9453 | 0.8793 | 0.942 | 0.7569 | 0.8536 | 1.253 | 0.659 |
| t_nov_open_max | 1.268 | 1.333 | 0.9443 | 0.9572 | 0.898 | 0.9533 | 0.7631 | 0.8581 | 1.268 | 0.6641 |
| t_nov_close_min | 1.178 | 1.312 | 0.9411 | 0.9086 | 0.8229 | 0.9237 | 0.7291 | 0.8684 | 1.178 | 0.6588 |
| t_nov_close_max | 1.178 | 1.313 | 0.9412 | 0.9087 | 0.8229 | 0.9239 | 0.7291 | 0.8685 | 1.178 | 0.6588 |
| skew_g_max | 0.00185 | 0.0084 | 0.0088 | 0.00464 | 0.0019 | 0.0067 | 0.0098 | 0.0182 | 0.00185 | 0.01211 |
| skew_x_max | 0.0025 | 0.00814 | 0.0089 | 0.0061 | 0.0015 | 0.0063 | 0.00927 | 0.0179 | 0.0025 | 0.0119 |
| skew_y_max | 0.0014 | 0.01015 | 0.0095 | 0.00464 | 0.0019 | 0.0071 | 0.0103 | 0.0191 | 0.0014 | 0.0124 |
| xb_to_xa_min | 0.472 | 0.4806 | 0.342 | 0.3446 | 0.2797 | 0.3028 | 0.2782 | 0.3187 | 0.472 | 0.2122 |
| xa_to_ya_min | 0.6806 | 0.6038 | 0.4306 | 0.4918 | 0.4871 | 0.4478 | 0.3837 | 0.378 | 0.6806 | 0.2965 |
| y_lag_max | 0 | 0 | 1e-05 | 1e-05 | 0 | 0 | 0 | 0 | 0 | 1e-05 |
| win_lead_min | 0.6593 | 0.5937 | 0.4034 | 0.4247 | 0.4435 | 0.4102 | 0.3954 | 0.3974 | 0.6593 | 0.2967 |
| win_clear_min | 0.4545 | 0.3477 | 0.2223 | 0.2715 | 0.2919 | 0.2301 | 0.2335 | 0.1996 | 0.4545 | 0.1471 |
| edge_10_90_max | 0.2488 | 0.2494 | 0.1928 | 0.1893 | 0.1978 | 0.1961 | 0.1634 | 0.1991 | 0.2488 | 0.1557 |
| ph_edge | 0.1913 | 0.1726 | 0.1392 | 0.1472 | 0.1549 | 0.1446 | 0.1225 | 0.1246 | 0.1913 | 0.1131 |
| win_edge | 0.2735 | 0.2399 | 0.1948 | 0.211 | 0.2226 | 0.2047 | 0.1728 | 0.1715 | 0.2735 | 0.1586 |
| win_rise_delay | 0.3319 | 0.2916 | 0.2241 | 0.2486 | 0.2609 | 0.2345 | 0.2179 | 0.207 | 0.3319 | 0.1777 |
| supply_current | 18.36 | 18.86 | 20.36 | 18.32 | 20.4 | 21.13 | 20.66 | 22.25 | 18.36 | 26.64 |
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
| after_low_1 | 0.0271 | 0.003665 | -0.009614 | 0.00116 | 0.01288 | 0.00943 | 0.004089 | 0.001042 | 0.003344 | 0.009846 |
| after_low_2 | -0.006005 | 0.05795 | 0.07165 | -0.006808 | -0.009264 | 0.007796 | 0.003622 | -0.01678 | -0.007898 | 0.03547 |
| after_low_3 | 1.193e-05 | -0.0003222 | -0.00147 | 0.0005261 | 0.0002759 | -0.002374 | 0.005187 | -0.001693 | -2.236e-05 | -0.003582 |
| after_high_1 | -0.00146 | 0.0008239 | 0.00295 | -0.001196 | -0.0008837 | -0.001402 | -0.005031 | -0.0002805 | -3.877e-05 | -0.006223 |
| after_high_2 | 0.001366 | 0.001323 | 0.003178 | 0.00144 | 0.0005196 | 0.004605 | 0.002729 | 0.001678 | 0.0009642 | 0.001249 |
| after_high_3 | 0.000191 | 0.0005853 | 0.003563 | 0.0009469 | 0.0004901 | 0.0008612 | -0.005655 | -0.000652 | 0.0002808 | 0.001983 |
