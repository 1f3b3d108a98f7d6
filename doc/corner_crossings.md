# Corner crossings

Each block's bench was run once, outside CI, at the corners that the supply and temperature ranges allow beyond the three signed-off ones, and with the passives against the transistors. All figures are from the schematic, run make crossings of 2026-12-23, on the sources of commit 437665d except that the channel bench still set xtrtol=3, with the core extracted, written by crossings/table.py.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs | wcs |
| fast_hot_low | ff | 1.08 V | 70 C | bcs | bcs |
| slow_bcs | ss | 1.08 V | 0 C | bcs | bcs |
| fast_wcs | ff | 1.32 V | 70 C | wcs | wcs |

## Rows

| Row | Figure | Limit | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| function | channel.re_error_pct | <= 5 | run failed | run failed | 2.658 (met) | 0.5002 (met) |
| phase_error | channel.phase_error_deg | <= 3 | run failed | run failed | 0.3297 (met) | 0.3607 (met) |
| noise | noise.in_pa_rthz | <= 1.0 | 0.55784 (met) | 0.72006 (met) | 0.61772 (met) | 0.64706 (met) |
| tia_phase_margin | tia_loop.pm_deg | >= 55 | 110.74 (met) | 85.209 (met) | 97.828 (met) | 92.049 (met) |
| cmfb_phase_margin | cmfb_loop.pm_deg | >= 55 | 50.34 (missed) | 48.23 (missed) | 50.408 (missed) | 50.239 (missed) |
| supply_current | channel.idd_ua | <= 25 | run failed | run failed | 13.93 (met) | 16.892 (met) |
| powerdown_current | powerdown.idd_na | <= 20 | 18.661 (met) | 57.381 (missed) | 16.902 (met) | 73.685 (missed) |
| wakeup_time | wakeup.ready_us | <= 20 | 17.463 (met) | 17.463 (met) | 17.463 (met) | 17.463 (met) |
| wakeup_settled | wakeup.tia_error_pct | <= 1 | 0.0021696 (met) | 0.19523 (met) | 0.19673 (met) | 0.77592 (met) |
| bias_startup | startup.bias_us | <= 20 | 0 (met) | 0 (met) | 0.31107 (met) | 0 (met) |

## All figures

### channel

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| failed | ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000136261, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/slow_cold_high/run.log | ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.37612e-05, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/fast_hot_low/run.log | none | none |
| tready | none | none | 1.7517e-05 | 1.7517e-05 |
| tvalid1 | none | none | 0.00042752 | 0.00042752 |
| tvalid2 | none | none | 0.00082752 | 0.00082752 |
| frame_us | none | none | 400 | 400 |
| bi | none | none | 0..1.08 | 0..1.32 |
| bq | none | none | 0..1.08 | 0..1.32 |
| full_scale_count | none | none | 79 | 81 |
| sensor_count_i | none | none | 39 | 41 |
| sensor_count_q | none | none | 38 | 37 |
| cal_count_q | none | none | 3 | -1 |
| idd_ua | none | none | 13.93 | 16.892 |
| max_intp_i | none | none | 0.77918 | 0.92968 |
| min_intp_i | none | none | 0.56706 | 0.71524 |
| mean_intp_i | none | none | 0.66591 | 0.82431 |
| max_intn_i | none | none | 0.7181 | 0.86926 |
| min_intn_i | none | none | 0.51639 | 0.66468 |
| mean_intn_i | none | none | 0.61685 | 0.7627 |
| max_intp_q | none | none | 0.77299 | 0.9251 |
| min_intp_q | none | none | 0.50058 | 0.63315 |
| mean_intp_q | none | none | 0.65124 | 0.80517 |
| max_intn_q | none | none | 0.78444 | 0.96708 |
| min_intn_q | none | none | 0.51637 | 0.66799 |
| mean_intn_q | none | none | 0.63154 | 0.78238 |
| re_error_pct | none | none | 2.658 | 0.5002 |
| phase_error_deg | none | none | 0.3297 | 0.3607 |
| re_meas_us | none | none | 5.112 | 5.0046 |
| re_true_us | none | none | 4.9797 | 4.9797 |

### noise

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| int_dm_i_mv | -0.22585 | -0.1099 | 0.16668 | -9.1545e-05 |
| int_dm_q_mv | -0.22578 | -0.10982 | 0.16668 | -4.8758e-05 |
| int_cm_i_mv | 790.63 | 640.39 | 639.42 | 791.41 |
| stim_offset_uv | 175.78 | 252.19 | 75.698 | 452.3 |
| in_pa_rthz | 0.55784 | 0.72006 | 0.61772 | 0.64706 |

### tia_loop

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| idd_ua | 9.6569 | 9.656 | 9.3838 | 9.6963 |
| dc_gain_db | 105.45 | 93.718 | 102.62 | 95.906 |
| gbw_mhz | 10.011 | 9.2089 | 11.199 | 7.7111 |
| ugf_mhz | 0.22328 | 0.22863 | 0.26183 | 0.16986 |
| pm_deg | 110.74 | 85.209 | 97.828 | 92.049 |
| ugf_cal_mhz | 3.8867 | 2.0846 | 2.7632 | 2.2417 |
| pm_cal_deg | 83.754 | 66.034 | 70.084 | 81.274 |

### cmfb_loop

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| int_dm_mv | 2.3115e-10 | -2.3115e-10 | 2.2006e-09 | -5.4401e-12 |
| int_cm_mv | -3.2341 | -5.7301 | -8.0221 | -1.3831 |
| dc_gain_db | 57.559 | 54.358 | 55.351 | 56.14 |
| ugf_khz | 159.82 | 158.56 | 174.49 | 143.88 |
| pm_deg | 50.34 | 48.23 | 50.408 | 50.239 |

### powerdown

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| idd_awake_na | 12915 | 19162 | 14079 | 17127 |
| tpd | 3.0002e-05 | 3.0003e-05 | 3.0003e-05 | 3.0002e-05 |
| idd_na | 18.661 | 57.381 | 16.902 | 73.685 |
| idd_max_na | 28146 | 22311 | 17470 | 33451 |
| clamp_na | -89.989 | -79.15 | -78.081 | -80.696 |

### wakeup

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| tdown | 3.0053e-05 | 3.0053e-05 | 3.0053e-05 | 3.0053e-05 |
| tready | 4.7516e-05 | 4.7516e-05 | 4.7516e-05 | 4.7516e-05 |
| tbias | 3.5016e-05 | 3.5016e-05 | 3.5016e-05 | 3.5017e-05 |
| tclamp | 4.0016e-05 | 4.0016e-05 | 4.0016e-05 | 4.0016e-05 |
| ready_us | 17.463 | 17.463 | 17.463 | 17.463 |
| bias_release_us | 4.9637 | 4.9637 | 4.9638 | 4.9642 |
| clamp_release_us | 9.9636 | 9.9635 | 9.9636 | 9.9635 |
| v_ready | 0.47922 | 0.53742 | 0.52519 | 0.49873 |
| v_later | 0.47921 | 0.53756 | 0.52535 | 0.49963 |
| v_max | 0.73653 | 0.67709 | 0.68812 | 0.72198 |
| v_min | 0.46921 | 0.53183 | 0.51977 | 0.49 |
| amplitude_mv | 133.66 | 72.632 | 84.178 | 115.99 |
| tia_error_pct | 0.0021696 | 0.19523 | 0.19673 | 0.77592 |

### startup

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| ib_tia_ua | 0.83791 | 1.2671 | 0.9328 | 1.1099 |
| imi | 1.6954e-07 | 2.5862e-07 | 1.899e-07 | 2.2512e-07 |
| imq | 1.6954e-07 | 2.5862e-07 | 1.899e-07 | 2.2512e-07 |
| vdd_v | 1.32 | 1.08 | 1.08 | 1.32 |
| vcm_v | 0.79342 | 0.64643 | 0.64711 | 0.79286 |
| vthp_v | 0.83599 | 0.68125 | 0.68197 | 0.8354 |
| vthn_v | 0.75085 | 0.61161 | 0.61226 | 0.75032 |
| vth_mv | 85.139 | 69.636 | 69.71 | 85.079 |
| vstn_v | 0.25505 | 0.13721 | 0.25493 | 0.13732 |
| vstp_v | 0.84359 | 0.7386 | 0.60855 | 0.97419 |
| ibias | 1.7717e-06 | 2.7398e-06 | 2.259e-06 | 2.1404e-06 |
| ib_mi_ua | 0.16954 | 0.25862 | 0.1899 | 0.22512 |
| ib_mq_ua | 0.16954 | 0.25862 | 0.1899 | 0.22512 |
| idd_bias_ua | 1.7717 | 2.7398 | 2.259 | 2.1404 |
| vcm_ratio | 0.60108 | 0.59855 | 0.59918 | 0.60065 |
| ib_down_ua | 0.83791 | 1.2671 | 0.9328 | 1.1099 |
| tlast | 8.1755e-06 | 7.5065e-06 | 9.3111e-06 | 6.6979e-06 |
| bias_us | 0 | 0 | 0.31107 | 0 |
| tset | 9.0547e-05..9.4445e-05 | 9.0511e-05..9.1928e-05 | 9.0558e-05..9.2262e-05 | 9.0529e-05..9.3787e-05 |
| settle_us | 4.4429 | 1.9252 | 2.2592 | 3.7847 |
| settle_ib_us | 1.1496 | 1.3473 | 1.3424 | 1.1348 |
| settle_vcm_us | 4.3765 | 1.8966 | 2.2256 | 3.7281 |
| settle_vth_us | 3.2046 | 1.3755 | 1.6182 | 2.7253 |
| settle_vstn_us | 0.54423 | 0.50827 | 0.55545 | 0.5267 |
| settle_vstp_us | 1.1648 | 1.0198 | 1.2691 | 0.95629 |

### iq_gain

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| i0 | -0.00036564 | -0.00034864 | -0.00036358 | -0.00034641 |
| i1 | -0.11764 | -0.13776 | -0.13835 | -0.11669 |
| i2 | -0.11723 | -0.13654 | -0.13757 | -0.11617 |
| i3 | 0.0029187 | 0.0066314 | 0.0054876 | 0.0032075 |
| q0 | -0.0003825 | -0.00036505 | -0.00038019 | -0.00036314 |
| q1 | -0.11765 | -0.13776 | -0.13835 | -0.1167 |
| q2 | -0.11724 | -0.13654 | -0.13758 | -0.11618 |
| q3 | 0.0029019 | 0.0066147 | 0.0054708 | 0.0031908 |
| ia0 | 0.018345 | 0.033317 | 0.031442 | 0.019919 |
| ia1 | 0.09257 | 0.16561 | 0.15677 | 0.10028 |
| qa0 | 0.018328 | 0.033298 | 0.031424 | 0.019901 |
| qa1 | 0.092547 | 0.16558 | 0.15674 | 0.10026 |
| vina | 0.049998 | 0.049996 | 0.049997 | 0.049998 |
| ib0 | -0.019144 | -0.034179 | -0.032352 | -0.020676 |
| ib1 | -0.093681 | -0.1665 | -0.15846 | -0.10129 |
| qb0 | -0.019158 | -0.034192 | -0.032365 | -0.020691 |
| qb1 | -0.093689 | -0.1665 | -0.15846 | -0.1013 |
| vinb | -0.049998 | -0.049996 | -0.049999 | -0.049998 |
| ih0 | -0.11715 | -0.13643 | -0.13746 | -0.1161 |
| ih1 | -0.10363 | -0.10158 | -0.11319 | -0.099763 |
| ih2 | -0.091623 | -0.075805 | -0.092982 | -0.085724 |
| qh0 | -0.11716 | -0.13643 | -0.13746 | -0.11611 |
| qh1 | -0.10363 | -0.10159 | -0.11319 | -0.099771 |
| qh2 | -0.09163 | -0.075811 | -0.092987 | -0.085732 |
| mismatch_pct | 0.00017377 | 0.00020361 | 0.00014177 | 0.00015328 |
| step_up_i_mv | -118.23 | -140.25 | -139.79 | -117.55 |
| step_dn_i_mv | 119.19 | 140.33 | 141.25 | 118.17 |
| step_up_q_mv | -118.22 | -140.24 | -139.78 | -117.55 |
| step_dn_q_mv | 119.18 | 140.31 | 141.24 | 118.16 |
| gain_i_per_s | 3.133e+06 | 4.716e+06 | 4.4735e+06 | 3.4146e+06 |
| gain_q_per_s | 3.13303E+06 | 4.71598E+06 | 4.47347E+06 | 3.41465E+06 |
| offset_i_na | -0.0585844 | -0.0045375 | -0.147073 | -0.04692 |
| offset_q_na | -0.0584644 | -0.00430125 | -0.146886 | -0.0468056 |
| tau_i_us | 334.536 | 132.631 | 217.974 | 263.781 |
| tau_q_us | 334.554 | 132.643 | 217.994 | 263.799 |
| tau_us | 334.536 | 132.631 | 217.974 | 263.781 |

### cmp_th

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| tq | 0.00010351..0.00026851 | 6.3515e-05..0.00022852 | 6.1016e-05..0.00022602 | 0.00010351..0.00026851 |
| da | -83.184..83.184 | -67.218..67.218 | -66.299..66.299 | -82.73..82.73 |
| db | -82.17..82.17 | -66.204..66.204 | -65.283..65.283 | -81.722..81.722 |
| trip_hi_mv | 82.677 | 66.711 | 65.791 | 82.226 |
| latch_hi_ns | 12.2 | 15.47 | 16.3 | 14.9 |
| trip_lo_mv | -82.677 | -66.711 | -65.791 | -82.226 |
| latch_lo_ns | 12.2 | 15.5 | 16.3 | 14.8 |
| vth_p | 0.83594 | 0.68101 | 0.68195 | 0.83441 |
| vth_n | 0.7508 | 0.61137 | 0.61224 | 0.74934 |
| threshold_mv | 85.138 | 69.634 | 69.709 | 85.07 |
| iddc | -9.408e-08 | -1.1121e-07 | -6.895e-08 | -1.6096e-07 |
| iavg_ua | 0.09408 | 0.11121 | 0.06895 | 0.16096 |

### drv_pulse

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| rst_rise | 5.2505e-05 | 5.2505e-05 | 5.2507e-05 | 5.2504e-05 |
| rst_fall | 5.2582e-05 | 5.2553e-05 | 5.2566e-05 | 5.257e-05 |
| width_ns | 77.36 | 48.37 | 59.55 | 65.75 |
| start | 0.15047 | 0.15008 | 0.15026 | 0.15022 |
| rest | 0.0002425 | 0.00034581 | 0.00016098 | 0.00033501 |
| start_mv | 150.47 | 150.08 | 150.26 | 150.22 |
| residual_mv | 0.2425 | 0.34581 | 0.16098 | 0.335 |
| trise | 4.7473e-10..4.2782e-09 | 5.4788e-10..4.8614e-09 | 6.2588e-10..6.0184e-09 | 4.4465e-10..3.7349e-09 |
| tfall | 3.5087e-10..2.7783e-09 | 3.9263e-10..3.0454e-09 | 4.2442e-10..4.2915e-09 | 3.2711e-10..2.4585e-09 |
| edge_ns | 4.2782 | 4.8613 | 6.0184 | 3.7349 |
| clk_up | 4.7503e-05 | 4.7503e-05 | 4.7503e-05 | 4.7503e-05 |
| clkc_down | 4.7505e-05 | 4.7505e-05 | 4.7506e-05 | 4.7504e-05 |
| clk_down | 4.8752e-05 | 4.8752e-05 | 4.8752e-05 | 4.8752e-05 |
| clkc_up | 4.8754e-05 | 4.8755e-05 | 4.8755e-05 | 4.8754e-05 |
| delay_ns | 2.22 | 2.38 | 3.5 | 1.98 |
| idrv | -1.3232e-07 | -1.4602e-07 | -1.0044e-07 | -2.1957e-07 |
| icmp | -3.8282e-07 | -4.4858e-07 | -2.7628e-07 | -6.5223e-07 |
| idrv_ua | 0.13232 | 0.14602 | 0.10044 | 0.21957 |
| icmp_ua | 0.38282 | 0.44858 | 0.27628 | 0.65223 |
| itotal_ua | 0.51514 | 0.5946 | 0.37672 | 0.8718 |
| ipd | -2.6844e-10 | -8.0649e-09 | -8.3917e-11 | -1.2261e-08 |
| ipd_na | 0.26844 | 8.0649 | 0.083917 | 12.261 |

### headroom

| Figure | slow_cold_high | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| failed | ngspice: Error: no such device or model name n.xafe.xcore.xmi.xma.nsg13_lv_nmos, Error: no such device or model name n.xafe.xcore.xmi.xnb.nsg13_lv_nmos and 242 more; see build/crossings/runs/spec/headroom/slow_cold_high/run.log | ngspice: Error: no such device or model name n.xafe.xcore.xmi.xma.nsg13_lv_nmos, Error: no such device or model name n.xafe.xcore.xmi.xnb.nsg13_lv_nmos and 242 more; see build/crossings/runs/spec/headroom/fast_hot_low/run.log | ngspice: Error: no such device or model name n.xafe.xcore.xmi.xma.nsg13_lv_nmos, Error: no such device or model name n.xafe.xcore.xmi.xnb.nsg13_lv_nmos and 242 more; see build/crossings/runs/spec/headroom/slow_bcs/run.log | ngspice: Error: no such device or model name n.xafe.xcore.xmi.xma.nsg13_lv_nmos, Error: no such device or model name n.xafe.xcore.xmi.xnb.nsg13_lv_nmos and 242 more; see build/crossings/runs/spec/headroom/fast_wcs/run.log |

## Misses

- function at slow_cold_high: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000136261, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/slow_cold_high/run.log)
- function at fast_hot_low: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.37612e-05, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/fast_hot_low/run.log)
- phase_error at slow_cold_high: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000136261, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/slow_cold_high/run.log)
- phase_error at fast_hot_low: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.37612e-05, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/fast_hot_low/run.log)
- cmfb_phase_margin at slow_cold_high: 50.34
- cmfb_phase_margin at fast_hot_low: 48.23
- cmfb_phase_margin at slow_bcs: 50.408
- cmfb_phase_margin at fast_wcs: 50.239
- supply_current at slow_cold_high: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000136261, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/slow_cold_high/run.log)
- supply_current at fast_hot_low: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.37612e-05, timestep = 3.125e-20: cause unrecorded.; see build/crossings/runs/spec/channel/fast_hot_low/run.log)
- powerdown_current at fast_hot_low: 57.381
- powerdown_current at fast_wcs: 73.685
