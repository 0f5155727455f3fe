# Crossing corners

The four corners of the specification pair slow transistors with high resistors and capacitors and fast ones with low. The crossing corners below take each block's shortest benches to the pairings that those corners leave out. They are run by `make crossings`, outside CI, with the configuration `crossings/crossings.toml`. The netlist column says whether a figure comes from the schematic or from the extracted layout.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -20 C | typical R, typical C |
| fast_hot | ff | 1.62 V | 100 C | typical R, typical C |
| slow_low_rc | ss | 1.62 V | 100 C | low R, low C |
| fast_high_rc | ff | 1.98 V | -20 C | high R, high C |
| fast_hot_high_rc | ff | 1.62 V | 100 C | high R, high C |

## Results

Every row's figure is listed, with its verdict against the row's limit.

| Row | Limit | Where | Value | Unit | Netlist | Verdict |
|---|---|---|---|---|---|---|
| bias_startup | at most 20 | slow_cold | 10.07 | us | schematic | met |
| bias_startup | at most 20 | fast_hot | 9.096 | us | schematic | met |
| bias_startup | at most 20 | slow_low_rc | 9.141 | us | schematic | met |
| bias_startup | at most 20 | fast_high_rc | 10.2 | us | schematic | met |
| bias_startup | at most 20 | fast_hot_high_rc | 9.205 | us | schematic | met |
| bootswitch_stress | at most 1.98 | slow_cold | 1.818 | V | schematic | met |
| bootswitch_stress | at most 1.98 | fast_hot | 1.805 | V | schematic | met |
| bootswitch_stress | at most 1.98 | slow_low_rc | 1.82 | V | schematic | met |
| bootswitch_stress | at most 1.98 | fast_high_rc | 2.103 | V | schematic | missed |
| bootswitch_stress | at most 1.98 | fast_hot_high_rc | 1.839 | V | schematic | met |
| clock_gap | at least 2 | slow_cold | 5.347 | ns | schematic | met |
| clock_gap | at least 2 | fast_hot | 4.479 | ns | schematic | met |
| clock_gap | at least 2 | slow_low_rc | 5.526 | ns | schematic | met |
| clock_gap | at least 2 | fast_high_rc | 2.638 | ns | schematic | met |
| clock_gap | at least 2 | fast_hot_high_rc | 4.543 | ns | schematic | met |
| integrator_offset | -0.5 to 0.5 | slow_cold sample 1 | -0.3716 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | slow_cold sample 2 | -0.07067 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | slow_cold sample 3 | -0.242 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot sample 1 | -0.3635 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot sample 2 | -0.09494 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot sample 3 | -0.2472 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | slow_low_rc sample 1 | -0.367 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | slow_low_rc sample 2 | -0.07872 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | slow_low_rc sample 3 | -0.2414 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_high_rc sample 1 | -0.365 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_high_rc sample 2 | -0.08992 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_high_rc sample 3 | -0.251 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot_high_rc sample 1 | -0.3631 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot_high_rc sample 2 | -0.08873 | % of full scale | extracted integrator1 | met |
| integrator_offset | -0.5 to 0.5 | fast_hot_high_rc sample 3 | -0.2405 | % of full scale | extracted integrator1 | met |
| ota_gain_fast | at least 54 | slow_cold | 64.42 | dB | extracted integrator1 | met |
| ota_gain_fast | at least 54 | fast_hot | 55.98 | dB | extracted integrator1 | met |
| ota_gain_fast | at least 54 | slow_low_rc | 54.93 | dB | extracted integrator1 | met |
| ota_gain_fast | at least 54 | fast_high_rc | 66.96 | dB | extracted integrator1 | met |
| ota_gain_fast | at least 54 | fast_hot_high_rc | 57.03 | dB | extracted integrator1 | met |
| ota_gain_precise | at least 60 | slow_cold | 67.64 | dB | extracted integrator1 | met |
| ota_gain_precise | at least 60 | fast_hot | 62.18 | dB | extracted integrator1 | met |
| ota_gain_precise | at least 60 | slow_low_rc | 64.04 | dB | extracted integrator1 | met |
| ota_gain_precise | at least 60 | fast_high_rc | 69.13 | dB | extracted integrator1 | met |
| ota_gain_precise | at least 60 | fast_hot_high_rc | 62.26 | dB | extracted integrator1 | met |
| phase_margin_fast | at least 60 | slow_cold | 77.25 | deg | schematic | met |
| phase_margin_fast | at least 60 | fast_hot | 79.11 | deg | schematic | met |
| phase_margin_fast | at least 60 | slow_low_rc | 77.81 | deg | schematic | met |
| phase_margin_fast | at least 60 | fast_high_rc | 79 | deg | schematic | met |
| phase_margin_fast | at least 60 | fast_hot_high_rc | 79.87 | deg | schematic | met |
| phase_margin_precise | at least 60 | slow_cold | 77.26 | deg | schematic | met |
| phase_margin_precise | at least 60 | fast_hot | 77.78 | deg | schematic | met |
| phase_margin_precise | at least 60 | slow_low_rc | 76.3 | deg | schematic | met |
| phase_margin_precise | at least 60 | fast_high_rc | 78.41 | deg | schematic | met |
| phase_margin_precise | at least 60 | fast_hot_high_rc | 78.6 | deg | schematic | met |
| settling | at most 122.07 | slow_cold | 77.3 | ns | extracted integrator1 | met |
| settling | at most 122.07 | fast_hot | 116.2 | ns | extracted integrator1 | met |
| settling | at most 122.07 | slow_low_rc | 68.14 | ns | extracted integrator1 | met |
| settling | at most 122.07 | fast_high_rc | 87.06 | ns | extracted integrator1 | met |
| settling | at most 122.07 | fast_hot_high_rc | 125.4 | ns | extracted integrator1 | missed |
| settling_slack | at least 0 | slow_cold | 37.75 | ns | extracted integrator1 | met |
| settling_slack | at least 0 | fast_hot | 0.1852 | ns | extracted integrator1 | met |
| settling_slack | at least 0 | slow_low_rc | 46.79 | ns | extracted integrator1 | met |
| settling_slack | at least 0 | fast_high_rc | 31.57 | ns | extracted integrator1 | met |
| settling_slack | at least 0 | fast_hot_high_rc | -9.036 | ns | extracted integrator1 | missed |

## Every printed figure

The benches print more figures than the rows judge (for example the bootstrapped switch's widest device voltage). Every line that the sweep printed is listed here as it stands in `build/crossings.log`.

| Bench | Corner | Figures |
|---|---|---|
| gain | slow_cold | precise_db=67.637 fast_db=64.424 |
| gain | fast_hot | precise_db=62.178 fast_db=55.98 |
| gain | slow_low_rc | precise_db=64.039 fast_db=54.931 |
| gain | fast_high_rc | precise_db=69.129 fast_db=66.957 |
| gain | fast_hot_high_rc | precise_db=62.264 fast_db=57.033 |
| settling | slow_cold | settle_ns=77.302 p2_width_ns=115.05 slack_ns=37.748 ron_input_ohm=278.07 ron_share_ohm=258.5 ron_sum_ohm=303.37 ron_vrefp_ohm=3782.7 ron_vrefn_ohm=2185.4 ron_dac_ohm=815.38 ron_cmfb_ohm=17048 |
| settling | fast_hot | settle_ns=116.19 p2_width_ns=116.38 slack_ns=0.18522 ron_input_ohm=300 ron_share_ohm=295.75 ron_sum_ohm=357.34 ron_vrefp_ohm=2369.4 ron_vrefn_ohm=1818.7 ron_dac_ohm=768.21 ron_cmfb_ohm=3194.7 |
| settling | slow_low_rc | settle_ns=68.139 p2_width_ns=114.93 slack_ns=46.792 ron_input_ohm=383.39 ron_share_ohm=358.22 ron_sum_ohm=382.7 ron_vrefp_ohm=3142.2 ron_vrefn_ohm=2744.5 ron_dac_ohm=1061 ron_cmfb_ohm=8754.2 |
| settling | fast_high_rc | settle_ns=87.064 p2_width_ns=118.64 slack_ns=31.574 ron_input_ohm=162.57 ron_share_ohm=156.47 ron_sum_ohm=126.31 ron_vrefp_ohm=2892.2 ron_vrefn_ohm=789.94 ron_dac_ohm=365.76 ron_cmfb_ohm=1436.1 |
| settling | fast_hot_high_rc | settle_ns=125.41 p2_width_ns=116.37 slack_ns=-9.0356 ron_input_ohm=295.01 ron_share_ohm=290.4 ron_sum_ohm=357.34 ron_vrefp_ohm=2369.4 ron_vrefn_ohm=1818.7 ron_dac_ohm=768.21 ron_cmfb_ohm=3194.7 |
| loop | slow_cold | pm_precise_deg=77.265 pm_fast_deg=77.249 |
| loop | fast_hot | pm_precise_deg=77.781 pm_fast_deg=79.112 |
| loop | slow_low_rc | pm_precise_deg=76.303 pm_fast_deg=77.806 |
| loop | fast_high_rc | pm_precise_deg=78.407 pm_fast_deg=78.998 |
| loop | fast_hot_high_rc | pm_precise_deg=78.597 pm_fast_deg=79.872 |
| startup | slow_cold | settle_us=10.07 |
| startup | fast_hot | settle_us=9.0955 |
| startup | slow_low_rc | settle_us=9.1408 |
| startup | fast_high_rc | settle_us=10.205 |
| startup | fast_hot_high_rc | settle_us=9.2046 |
| clockgen_timing | slow_cold | gap12=5.6813e-09 gap21=5.6813e-09 gap12b=5.3473e-09 gap21b=5.347e-09 delay1=2.1038e-09 delay2=2.1043e-09 width2=1.1429e-07 rise1=1.2146e-09 fall1=6.0042e-10 rise2=1.2146e-09 fall2=6.0059e-10 rise1d=1.2203e-09 fall1d=6.0303e-10 rise2d=1.2204e-09 fall2d=6.0311e-10 rise1b=6.1396e-10 fall1b=3.1085e-10 rise2b=6.138e-10 fall2b=3.1088e-10 gap_min_ns=5.347 delay_p1_p1d_ns=2.1038 delay_p2_p2d_ns=2.1043 phase2_loss_ns=7.7777 rise_max_ns=1.2204 fall_max_ns=0.60311 |
| clockgen_timing | fast_hot | gap12=4.592e-09 gap21=4.592e-09 gap12b=4.4796e-09 gap21b=4.4795e-09 delay1=1.7021e-09 delay2=1.7028e-09 width2=1.1581e-07 rise1=8.773e-10 fall1=6.1141e-10 rise2=8.7721e-10 fall2=6.1131e-10 rise1d=8.8165e-10 fall1d=6.1412e-10 rise2d=8.8172e-10 fall2d=6.1416e-10 rise1b=4.4422e-10 fall1b=3.1411e-10 rise2b=4.4406e-10 fall2b=3.139e-10 gap_min_ns=4.4795 delay_p1_p1d_ns=1.7021 delay_p2_p2d_ns=1.7028 phase2_loss_ns=6.2642 rise_max_ns=0.88172 fall_max_ns=0.61416 |
| clockgen_timing | slow_low_rc | gap12=5.6427e-09 gap21=5.6426e-09 gap12b=5.5264e-09 gap21b=5.5264e-09 delay1=2.1609e-09 delay2=2.1614e-09 width2=1.1431e-07 rise1=9.4121e-10 fall1=6.3013e-10 rise2=9.4125e-10 fall2=6.3012e-10 rise1d=9.4651e-10 fall1d=6.3311e-10 rise2d=9.4648e-10 fall2d=6.331e-10 rise1b=4.7771e-10 fall1b=3.2516e-10 rise2b=4.7768e-10 fall2b=3.2513e-10 gap_min_ns=5.5264 delay_p1_p1d_ns=2.161 delay_p2_p2d_ns=2.1614 phase2_loss_ns=7.757 rise_max_ns=0.94651 fall_max_ns=0.63311 |
| clockgen_timing | fast_high_rc | gap12=2.816e-09 gap21=2.8161e-09 gap12b=2.6376e-09 gap21b=2.638e-09 delay1=1.0216e-09 delay2=1.0214e-09 width2=1.1821e-07 rise1=7.7039e-10 fall1=4.1352e-10 rise2=7.7039e-10 fall2=4.1343e-10 rise1d=7.7418e-10 fall1d=4.1526e-10 rise2d=7.7418e-10 fall2d=4.1526e-10 rise1b=3.894e-10 fall1b=2.1399e-10 rise2b=3.8916e-10 fall2b=2.1393e-10 gap_min_ns=2.6376 delay_p1_p1d_ns=1.0216 delay_p2_p2d_ns=1.0214 phase2_loss_ns=3.856 rise_max_ns=0.77418 fall_max_ns=0.41526 |
| clockgen_timing | fast_hot_high_rc | gap12=4.6725e-09 gap21=4.6723e-09 gap12b=4.5435e-09 gap21b=4.5434e-09 delay1=1.7021e-09 delay2=1.7028e-09 width2=1.1573e-07 rise1=9.8309e-10 fall1=6.8436e-10 rise2=9.8303e-10 fall2=6.8414e-10 rise1d=9.8765e-10 fall1d=6.8712e-10 rise2d=9.8767e-10 fall2d=6.8711e-10 rise1b=4.979e-10 fall1b=3.508e-10 rise2b=4.9791e-10 fall2b=3.5095e-10 gap_min_ns=4.5434 delay_p1_p1d_ns=1.7021 delay_p2_p2d_ns=1.7028 phase2_loss_ns=6.3447 rise_max_ns=0.98767 fall_max_ns=0.68712 |
| offset | slow_cold (mismatch samples) | offset_pct_fs=-0.37165..-0.070669(sigma 0.151) sum_cm_mv=-2.1947..-1.6527(sigma 0.276) |
| offset | fast_hot (mismatch samples) | offset_pct_fs=-0.3635..-0.094943(sigma 0.135) sum_cm_mv=4.2136..8.3159(sigma 2.06) |
| offset | slow_low_rc (mismatch samples) | offset_pct_fs=-0.36705..-0.078724(sigma 0.145) sum_cm_mv=2.0583..3.0955(sigma 0.554) |
| offset | fast_high_rc (mismatch samples) | offset_pct_fs=-0.36502..-0.089924(sigma 0.138) sum_cm_mv=-6.3387..-6.0072(sigma 0.18) |
| offset | fast_hot_high_rc (mismatch samples) | offset_pct_fs=-0.36308..-0.088733(sigma 0.137) sum_cm_mv=4.6842..8.3358(sigma 1.84) |
| bootswitch_check | slow_cold | ilow=-3.8532e-05 imid=-3.5539e-05 ihigh=-3.315e-05 ismall=-7.8393e-06 dlow=0.0092294 dmid=0.0092892 dhigh=0.009337 dsmall=0.0098432 drive=1.5146 heldstart=1.348 heldmax=1.348 heldmin=1.348 offlow=2.3362e-10 offhigh=2.0806e-10 ron_low_ohm=239.53 ron_mid_ohm=261.38 ron_high_ohm=281.66 ron_small_high_ohm=1255.6 gate_drive_high_v=1.5146 held_v=1.348 hold_change_uv=0 turnoff_ns=0.23361 device_max_v=1.8178 |
| bootswitch_check | fast_hot | ilow=-3.5128e-05 imid=-3.2957e-05 ihigh=-3.1047e-05 ismall=-7.7759e-06 dlow=0.0092975 dmid=0.009341 dhigh=0.0093794 dsmall=0.0098447 drive=1.458 heldstart=1.3479 heldmax=1.3479 heldmin=1.3479 offlow=9.693e-11 offhigh=6.1469e-11 ron_low_ohm=264.67 ron_mid_ohm=283.43 ron_high_ohm=302.1 ron_small_high_ohm=1266 gate_drive_high_v=1.458 held_v=1.3479 hold_change_uv=0 turnoff_ns=0.09693 device_max_v=1.8049 |
| bootswitch_check | slow_low_rc | ilow=-2.8464e-05 imid=-2.6239e-05 ihigh=-2.4457e-05 ismall=-5.4656e-06 dlow=0.0094307 dmid=0.0094752 dhigh=0.0095109 dsmall=0.0098907 drive=1.4864 heldstart=1.3478 heldmax=1.3478 heldmin=1.3478 offlow=1.5911e-10 offhigh=1.1613e-10 ron_low_ohm=331.32 ron_mid_ohm=361.11 ron_high_ohm=388.88 ron_small_high_ohm=1809.6 gate_drive_high_v=1.4864 held_v=1.3478 hold_change_uv=0 turnoff_ns=0.15911 device_max_v=1.8197 |
| bootswitch_check | fast_high_rc | ilow=-5.8928e-05 imid=-5.6451e-05 ihigh=-5.4554e-05 ismall=-1.474e-05 dlow=0.0088215 dmid=0.008871 dhigh=0.0089089 dsmall=0.0097052 drive=1.8359 heldstart=1.3472 heldmax=1.3472 heldmin=1.3472 offlow=8.214e-11 offhigh=6.1442e-11 ron_low_ohm=149.7 ron_mid_ohm=157.14 ron_high_ohm=163.31 ron_small_high_ohm=658.44 gate_drive_high_v=1.8359 held_v=1.3472 hold_change_uv=1 turnoff_ns=0.08214 device_max_v=2.1025 |
| bootswitch_check | fast_hot_high_rc | ilow=-3.5401e-05 imid=-3.3329e-05 ihigh=-3.1542e-05 ismall=-7.9104e-06 dlow=0.009292 dmid=0.0093336 dhigh=0.0093695 dsmall=0.009842 drive=1.474 heldstart=1.3481 heldmax=1.3481 heldmin=1.3481 offlow=9.0466e-11 offhigh=5.5087e-11 ron_low_ohm=262.48 ron_mid_ohm=280.04 ron_high_ohm=297.05 ron_small_high_ohm=1244.2 gate_drive_high_v=1.474 held_v=1.3481 hold_change_uv=0 turnoff_ns=0.090466 device_max_v=1.8392 |
| comparator_timing | slow_cold | decide0=1.4237e-09 decide1=1.35e-09 decide2=1.4236e-09 decide3=1.35e-09 decide4=1.4236e-09 held=4.023e-10 level0=1.62 level1=4.023e-10 level2=1.62 level3=4.023e-10 level4=1.62 level5=4.023e-10 pos2=1.62 neg2=8.099e-10 neg3=1.62 decide_ns=1.4237 correct_sign_count=5 rst_forces_low=1 steering_ok=1 |
| comparator_timing | fast_hot | decide0=9.2214e-10 decide1=9.3169e-10 decide2=9.2208e-10 decide3=9.3169e-10 decide4=9.2208e-10 held=6.5229e-05 level0=1.62 level1=6.5229e-05 level2=1.62 level3=6.5229e-05 level4=1.62 level5=6.5229e-05 pos2=1.62 neg2=5.9165e-05 neg3=1.62 decide_ns=0.93169 correct_sign_count=5 rst_forces_low=1 steering_ok=1 |
| comparator_timing | slow_low_rc | decide0=1.2598e-09 decide1=1.3013e-09 decide2=1.2596e-09 decide3=1.3013e-09 decide4=1.2596e-09 held=9.2375e-07 level0=1.62 level1=9.2375e-07 level2=1.62 level3=9.2375e-07 level4=1.62 level5=9.2375e-07 pos2=1.62 neg2=1.2846e-06 neg3=1.62 decide_ns=1.3013 correct_sign_count=5 rst_forces_low=1 steering_ok=1 |
| comparator_timing | fast_high_rc | decide0=5.8673e-10 decide1=5.477e-10 decide2=5.8667e-10 decide3=5.477e-10 decide4=5.8667e-10 held=2.1032e-07 level0=1.98 level1=2.1032e-07 level2=1.98 level3=2.1032e-07 level4=1.98 level5=2.1032e-07 pos2=1.98 neg2=1.7366e-07 neg3=1.98 decide_ns=0.58673 correct_sign_count=5 rst_forces_low=1 steering_ok=1 |
| comparator_timing | fast_hot_high_rc | decide0=9.4807e-10 decide1=9.5173e-10 decide2=9.4801e-10 decide3=9.5173e-10 decide4=9.4801e-10 held=6.5229e-05 level0=1.62 level1=6.5229e-05 level2=1.62 level3=6.5229e-05 level4=1.62 level5=6.5229e-05 pos2=1.62 neg2=5.9165e-05 neg3=1.62 decide_ns=0.95173 correct_sign_count=5 rst_forces_low=1 steering_ok=1 |

## Runs without a figure

None: every bench printed its figures at every crossing corner.

This file is written by `scripts/crossings_report.py` from the run's `build/crossings/spec/values.csv`, right after the sweep, on revision 4ad3548.
