# Crossings

Written by tools/crossings.py (`make crossings`). Schematic with estimated wire loads, nominal devices (no mismatch). Each block's check deck in benches/blocks, the droop deck and the delay bench, at the typical corner for reference and at each crossing. The figures are those each deck or bench prints; no limit is applied here.

| condition | process | temperature (C) | supply (V) | res and cap |
|---|---|---|---|---|
| tt | tt | 27 | 1.8 | typ |
| ss_cold_low | ss | -20 | 1.71 | low |
| ss_cold_high | ss | -20 | 1.71 | high |
| ff_hot_low | ff | 105 | 1.71 | low |
| ff_hot_high | ff | 105 | 1.71 | high |
| sf_hot_low | sf | 105 | 1.71 | low |
| sf_hot_high | sf | 105 | 1.71 | high |
| fs_cold_low | fs | -20 | 1.71 | low |
| fs_cold_high | fs | -20 | 1.71 | high |

### clock_gen

| condition | run | meas_ok | skew_ps | skew_other_ps | pin_to_clk_i_ps | pin_to_clkb_i_ps | clk_i_rise_ps | clkb_i_fall_ps | clk_i_fall_ps | clkb_i_rise_ps | clk_pin_rise_ps | iavg_ua | cin_clk_ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 1 | 11.29 | -11.62 | 117.7 | 129 | 55.12 | 40.24 | 63.86 | 54.58 | 52.88 | 24.95 | 3.785 |
| ss_cold_low | ran | 1 | 14.89 | -20.03 | 150.4 | 165.2 | 64.76 | 45.26 | 71.72 | 66.75 | 70.04 | 23.3 | 3.556 |
| ss_cold_high | ran | 1 | 14.89 | -20.03 | 150.4 | 165.2 | 64.76 | 45.26 | 71.72 | 66.75 | 70.04 | 23.3 | 3.556 |
| ff_hot_low | ran | 1 | 12.28 | -12.38 | 113.3 | 125.5 | 58.74 | 41.99 | 65.89 | 54.62 | 54.51 | 24.81 | 3.969 |
| ff_hot_high | ran | 1 | 12.28 | -12.38 | 113.3 | 125.5 | 58.74 | 41.99 | 65.89 | 54.62 | 54.51 | 24.81 | 3.969 |
| sf_hot_low | ran | 1 | 13.53 | -13.51 | 130.1 | 143.6 | 64.63 | 46.35 | 74.64 | 61.98 | 61.86 | 24.08 | 3.831 |
| sf_hot_high | ran | 1 | 13.53 | -13.51 | 130.1 | 143.6 | 64.63 | 46.35 | 74.64 | 61.98 | 61.86 | 24.08 | 3.831 |
| fs_cold_low | ran | 1 | 9.317 | -13.2 | 128 | 137.3 | 54.72 | 41.16 | 63.49 | 54.91 | 49.09 | 23.48 | 3.708 |
| fs_cold_high | ran | 1 | 9.317 | -13.2 | 128 | 137.3 | 54.72 | 41.16 | 63.49 | 54.91 | 49.09 | 23.48 | 3.708 |

### divider

| condition | run | ratio | vout_v | idc_ua | r_th_kohm | tau_ns | tau_fit_ns | c_total_ff | kick_dip_mv | tau_kick_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 0.55 | 0.935 | 17.02 | 24.72 | 1.003 | 0.9184 | 40.56 | 158.4 | 0.7389 |
| ss_cold_low | ran | 0.55 | 0.935 | 20.59 | 20.43 | 0.7538 | 0.6941 | 36.89 | 166.5 | 0.5842 |
| ss_cold_high | ran | 0.55 | 0.935 | 15.46 | 27.22 | 1.219 | 1.11 | 44.77 | 149 | 0.8575 |
| ff_hot_low | ran | 0.55 | 0.935 | 18.85 | 22.32 | 0.8177 | 0.7538 | 36.64 | 167.9 | 0.6341 |
| ff_hot_high | ran | 0.55 | 0.935 | 14.15 | 29.74 | 1.32 | 1.203 | 44.4 | 150.1 | 0.9315 |
| sf_hot_low | ran | 0.55 | 0.935 | 19.1 | 22.03 | 0.81 | 0.7464 | 36.76 | 167.6 | 0.6267 |
| sf_hot_high | ran | 0.55 | 0.935 | 14.33 | 29.36 | 1.309 | 1.192 | 44.58 | 149.9 | 0.9201 |
| fs_cold_low | ran | 0.55 | 0.935 | 20.33 | 20.7 | 0.7608 | 0.701 | 36.76 | 166.8 | 0.591 |
| fs_cold_high | ran | 0.55 | 0.935 | 15.26 | 27.57 | 1.229 | 1.12 | 44.59 | 149.3 | 0.8679 |

### ref_filter

| condition | run | vout_v | dc_error_uv | idc_ua | r_th_kohm | tau_ns | tau_fit_ns | c_total_ff | kick_dip_mv | tau_kick_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 0.935 | 7.883e-08 | 5.551e-11 | 24.73 | 1.026 | 0.9185 | 41.51 | 158.4 | 0.7389 |
| ss_cold_low | ran | 0.935 | 2.576e-08 | -5.551e-11 | 20.44 | 0.7702 | 0.6942 | 37.69 | 166.5 | 0.5843 |
| ss_cold_high | ran | 0.935 | 1.112e-07 | -5.551e-11 | 27.22 | 1.25 | 1.11 | 45.9 | 149 | 0.8576 |
| ff_hot_low | ran | 0.935 | -2.931e-08 | -0 | 22.32 | 0.8352 | 0.7539 | 37.42 | 167.9 | 0.6341 |
| ff_hot_high | ran | 0.935 | -2.787e-08 | -5.551e-11 | 29.74 | 1.353 | 1.203 | 45.5 | 150.1 | 0.9315 |
| sf_hot_low | ran | 0.935 | -7.605e-08 | -5.551e-11 | 22.03 | 0.8275 | 0.7464 | 37.55 | 167.6 | 0.6267 |
| sf_hot_high | ran | 0.935 | -8.604e-08 | -0 | 29.36 | 1.342 | 1.192 | 45.7 | 149.9 | 0.9202 |
| fs_cold_low | ran | 0.935 | 2.187e-08 | -5.551e-11 | 20.7 | 0.7772 | 0.7011 | 37.55 | 166.8 | 0.5911 |
| fs_cold_high | ran | 0.935 | -8.404e-08 | 5.551e-11 | 27.57 | 1.26 | 1.12 | 45.7 | 149.3 | 0.868 |

### sr_latch

| condition | run | meas_ok | s_to_flag_ps | r_to_flag_ps | flag_rise_ps | flag_fall_ps | cin_s_ff | cin_r_ff | cin_s_noswitch_ff | cin_r_noswitch_ff | hold_ok | iavg_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 1 | 121.6 | 80.5 | 119.6 | 98.71 | 3.979 | 3.969 | 3.664 | 3.664 | 1 | 3.804 |
| ss_cold_low | ran | 1 | 161.5 | 99.27 | 152.5 | 118.1 | 3.705 | 3.697 | 3.41 | 3.41 | 1 | 3.518 |
| ss_cold_high | ran | 1 | 161.5 | 99.27 | 152.5 | 118.1 | 3.705 | 3.697 | 3.41 | 3.41 | 1 | 3.518 |
| ff_hot_low | ran | 1 | 109.4 | 75.74 | 114.1 | 99.33 | 4.227 | 4.217 | 3.924 | 3.924 | 1 | 3.895 |
| ff_hot_high | ran | 1 | 109.4 | 75.74 | 114.1 | 99.33 | 4.227 | 4.217 | 3.924 | 3.924 | 1 | 3.895 |
| sf_hot_low | ran | 1 | 126.1 | 78.51 | 137.7 | 102.1 | 4.033 | 4.025 | 3.716 | 3.716 | 1 | 3.677 |
| sf_hot_high | ran | 1 | 126.1 | 78.51 | 137.7 | 102.1 | 4.033 | 4.025 | 3.716 | 3.716 | 1 | 3.677 |
| fs_cold_low | ran | 1 | 136.9 | 95.88 | 118.4 | 114.6 | 3.899 | 3.886 | 3.583 | 3.583 | 1 | 3.597 |
| fs_cold_high | ran | 1 | 136.9 | 95.88 | 118.4 | 114.6 | 3.899 | 3.886 | 3.583 | 3.583 | 1 | 3.597 |

### trim_decode

| condition | run | decode_errors | codes_checked | clk_fall_to_bits_ps | cin_trim_ff | cin_clk_ff | setup_ps | hold_ps | sweep_ok |
|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 0 | 37 | 779.5 | 4.948 | 1.997 | 163.3 | 164.5 | 1 |
| ss_cold_low | ran | 0 | 37 | 1120 | 4.562 | 1.894 | 227.4 | 233.1 | 1 |
| ss_cold_high | ran | 0 | 37 | 1120 | 4.562 | 1.894 | 227.4 | 233.1 | 1 |
| ff_hot_low | ran | 0 | 37 | 738.2 | 5.221 | 2.112 | 145.9 | 163 | 1 |
| ff_hot_high | ran | 0 | 37 | 738.2 | 5.221 | 2.112 | 145.9 | 163 | 1 |
| sf_hot_low | ran | 0 | 37 | 844.6 | 4.977 | 2.046 | 171.3 | 185.9 | 1 |
| sf_hot_high | ran | 0 | 37 | 844.6 | 4.977 | 2.046 | 171.3 | 185.9 | 1 |
| fs_cold_low | ran | 0 | 37 | 816.1 | 4.859 | 1.966 | 180.6 | 172.2 | 1 |
| fs_cold_high | ran | 0 | 37 | 816.1 | 4.859 | 1.966 | 180.6 | 172.2 | 1 |

### droop

| condition | run | phase0_ns | phase1_ns | phase2_ns | phase3_ns | false_flags | flag_delay_ns | tau_ns | ratio | tau_reset_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | ran | 2.427 | 1.868 | 4.387 | 3.396 | 0 | 4.387 | 1.212 | 0.5554 | 0.7898 |
| ss_cold_low | ran | 2.64 | 1.853 | 4.612 | 3.618 | 0 | 4.612 | 0.922 | 0.5533 | 0.5745 |
| ss_cold_high | ran | 2.677 | 5.567 | 4.577 | 3.6 | 0 | 5.567 | 1.457 | 0.5579 | 0.987 |
| ff_hot_low | ran | 2.363 | 1.527 | 4.338 | 3.344 | 0 | 4.338 | 1.001 | 0.5536 | 0.6331 |
| ff_hot_high | ran | 2.38 | 5.305 | 4.313 | 3.33 | 0 | 5.305 | 1.582 | 0.5589 | 1.083 |
| sf_hot_low | ran | 2.461 | 1.641 | 4.433 | 3.44 | 0 | 4.433 | 0.9896 | 0.5536 | 0.6232 |
| sf_hot_high | ran | 2.493 | 5.405 | 4.414 | 3.434 | 0 | 5.405 | 1.565 | 0.5588 | 1.069 |
| fs_cold_low | ran | 2.518 | 1.686 | 4.497 | 3.501 | 0 | 4.497 | 0.932 | 0.5533 | 0.5826 |
| fs_cold_high | ran | 2.525 | 5.442 | 4.45 | 3.468 | 0 | 5.442 | 1.471 | 0.5579 | 0.9991 |

### delay

| condition | run | clk_to_flag_ns | rise_ns | fall_ns | cm_dip_mv | code | threshold_mv |
|---|---|---|---|---|---|---|---|
| tt | ran | 0.958 | 0.958 | 0.9099 | 176.3 | 0 | 0.09766 |
| ss_cold_low | ran | 1.252 | 1.252 | 1.207 | 141.5 | 0 | -0.1758 |
| ss_cold_high | ran | 1.222 | 1.222 | 1.184 | 161 | 0 | -0.1758 |
| ff_hot_low | ran | 0.895 | 0.895 | 0.8668 | 195.5 | 0 | 0.09766 |
| ff_hot_high | ran | 0.8629 | 0.8629 | 0.8336 | 215.6 | 0 | 0.1367 |
| sf_hot_low | ran | 1.009 | 1.009 | 0.9653 | 201.1 | 0 | 0.09766 |
| sf_hot_high | ran | 0.9825 | 0.9825 | 0.9407 | 220.3 | 0 | 0.09766 |
| fs_cold_low | ran | 1.086 | 1.086 | 1.039 | 142.3 | 0 | -0.01953 |
| fs_cold_high | ran | 1.043 | 1.043 | 0.9967 | 152.9 | 0 | 0.01953 |

Cost: 63 runs, 0 failed; 4811 s CPU of the simulations, 2552 s wall with 2 processes.
