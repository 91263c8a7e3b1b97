# Block benches at the crossings

The rows for reg, buf and ring were run on the netlists of commit 6b4e1e2 (the ring
extracted from its layout, the other blocks schematic) with `SMITICK_JOBS=1 signoff sim
benches/blocks/crossings.toml reg buf ring --corner
tt,slow_cold,fast_hot,ss_rc_low,ff_rc_high -j 5 --out build/crossings`, and the table
was written by `python3 benches/crossings.py --table --blocks reg,buf,ring` at commit
721b745, which keeps the other rows as they were. Those come from `make crossings` at
commit a456ab8 (`signoff sim benches/blocks/crossings.toml bias cp reg pfd vwin divider
div8 --corner tt,slow_cold,fast_hot,ss_rc_low,ff_rc_high -j 2 --out build/crossings`,
schematic), and the cp rows from a rerun at commit 986dcf6 on the same block netlists
(`signoff sim benches/blocks/crossings.toml cp --corner
tt,slow_cold,fast_hot,ss_rc_low,ff_rc_high -j 5`).

A figure is marked when it goes missing, when a pass flag or count differs from tt,
or when it moves by more than a factor 2 from tt or changes sign. A mark is a screen,
not a verdict against the block's plan. The ring's tt row reads cpu_s near zero
because its runs came from the run cache.

| crossing | corner |
|---|---|
| slow_cold | ss, 1.71 V, -40 C, R and C high |
| fast_hot | ff, 1.71 V, 125 C, R and C low |
| ss_rc_low | ss, 1.71 V, 125 C, R and C low |
| ff_rc_high | ff, 1.89 V, -40 C, R and C high |

| block | crossing | figures | stopped working or moved |
|---|---|---|---|
| bias | tt | tcross 9.181e-07, ib_cp_ua 5.032, ib_reg_ua 10.06, ib_buf_ua 5.032, itotal_ua 30.19, icore_ua 10.06, ioff_na 0.03938, tstart_ns 918.1, ib_cp_cold_ua 4.143, ib_reg_cold_ua 8.286, ib_buf_cold_ua 4.143, itotal_cold_ua 24.93, ib_cp_hot_ua 6.268, ib_reg_hot_ua 12.54, ib_buf_hot_ua 6.268, itotal_hot_ua 37.52 |  |
| bias | slow_cold | tcross 9.823e-07, ib_cp_ua 3.437, ib_reg_ua 6.874, ib_buf_ua 3.437, itotal_ua 20.77, icore_ua 7.021, ioff_na 0.02287, tstart_ns 982.3, ib_cp_cold_ua 3.437, ib_reg_cold_ua 6.874, ib_buf_cold_ua 3.437, itotal_cold_ua 20.77, ib_cp_hot_ua 5.262, ib_reg_hot_ua 10.52, ib_buf_hot_ua 5.262, itotal_hot_ua 31.54 |  |
| bias | fast_hot | tcross 9.862e-07, ib_cp_ua 7.548, ib_reg_ua 15.1, ib_buf_ua 7.548, itotal_ua 45.3, icore_ua 15.11, ioff_na 15.24, tstart_ns 986.2, ib_cp_cold_ua 4.926, ib_reg_cold_ua 9.851, ib_buf_cold_ua 4.926, itotal_cold_ua 29.71, ib_cp_hot_ua 7.548, ib_reg_hot_ua 15.1, ib_buf_hot_ua 7.548, itotal_hot_ua 45.3 | ioff_na 15.24 against 0.03938 at tt |
| bias | ss_rc_low | tcross 1.076e-06, ib_cp_ua 7.722, ib_reg_ua 15.44, ib_buf_ua 7.722, itotal_ua 46.38, icore_ua 15.49, ioff_na 1.251, tstart_ns 1076, ib_cp_cold_ua 5.01, ib_reg_cold_ua 10.02, ib_buf_cold_ua 5.01, itotal_cold_ua 30.31, ib_cp_hot_ua 7.722, ib_reg_hot_ua 15.44, ib_buf_hot_ua 7.722, itotal_hot_ua 46.38 | ioff_na 1.251 against 0.03938 at tt |
| bias | ff_rc_high | tcross 8.629e-07, ib_cp_ua 3.595, ib_reg_ua 7.19, ib_buf_ua 3.595, itotal_ua 21.54, icore_ua 7.158, ioff_na 0.02581, tstart_ns 862.9, ib_cp_cold_ua 3.595, ib_reg_cold_ua 7.19, ib_buf_cold_ua 3.595, itotal_cold_ua 21.54, ib_cp_hot_ua 5.372, ib_reg_hot_ua 10.74, ib_buf_hot_ua 5.372, itotal_hot_ua 32.17 |  |
| cp | tt | vend 0.8248, tnear 8.141e-06, unit_ua 0.5001, icp_up_ua 15, icp_dn_ua 15, icp_up_lo_ua 15, icp_dn_lo_ua 14.99, icp_up_hi_ua 14.99, icp_dn_hi_ua 15, mismatch_pct 0.0465, r_kohm 10, icp_r_v 0.15, icp_supply_ua 45.21, ileak_pa 7.049, residue_fc 0.02598, vhold0_v 0.675, vhold1_v 0.7499, vhold2_v 0.8248, thold_us 7.141, follower_offset_mv 0.5686, follower_headroom_mv 244.2, one_side_mismatch_pct 0.0462, one_side_offset_mv 1128, follower_current_ua 29.83 |  |
| cp | slow_cold | vend 0.7834, tnear 1.335e-05, unit_ua 0.4328, icp_up_ua 12.98, icp_dn_ua 12.98, icp_up_lo_ua 12.98, icp_dn_lo_ua 12.98, icp_up_hi_ua 12.97, icp_dn_hi_ua 12.98, mismatch_pct 0.101, r_kohm 10.9, icp_r_v 0.1414, icp_supply_ua 35.05, ileak_pa 6.139, residue_fc 0.2869, vhold0_v 0.6412, vhold1_v 0.7124, vhold2_v 0.7835, thold_us 12.35, follower_offset_mv 1.573, follower_headroom_mv 78.77, one_side_mismatch_pct 0.1211, one_side_offset_mv 1138, follower_current_ua 27.23 | mismatch_pct 0.101 against 0.0465 at tt; residue_fc 0.2869 against 0.02598 at tt; follower_offset_mv 1.573 against 0.5686 at tt; follower_headroom_mv 78.77 against 244.2 at tt; one_side_mismatch_pct 0.1211 against 0.0462 at tt |
| cp | fast_hot | vend 0.7834, tnear 6.433e-06, unit_ua 0.5231, icp_up_ua 15.61, icp_dn_ua 15.08, icp_up_lo_ua 15.61, icp_dn_lo_ua 14.99, icp_up_hi_ua 15.61, icp_dn_hi_ua 15.16, mismatch_pct 4.022, r_kohm 9.182, icp_r_v 0.1409, icp_supply_ua 58.51, ileak_pa 126.3, residue_fc 0.02679, vhold0_v 0.6411, vhold1_v 0.7122, vhold2_v 0.7834, thold_us 5.433, follower_offset_mv 0.5444, follower_headroom_mv 449.1, one_side_mismatch_pct 4.254, one_side_offset_mv 1098, follower_current_ua 31.41 | mismatch_pct 4.022 against 0.0465 at tt; ileak_pa 126.3 against 7.049 at tt; one_side_mismatch_pct 4.254 against 0.0462 at tt |
| cp | ss_rc_low | vend 0.7829, tnear 6.98e-06, unit_ua 0.5368, icp_up_ua 16.04, icp_dn_ua 16.03, icp_up_lo_ua 16.04, icp_dn_lo_ua 16, icp_up_hi_ua 16.03, icp_dn_hi_ua 16.03, mismatch_pct 0.243, r_kohm 8.896, icp_r_v 0.1426, icp_supply_ua 58.75, ileak_pa 126.6, residue_fc 0.118, vhold0_v 0.6406, vhold1_v 0.7117, vhold2_v 0.7829, thold_us 5.98, follower_offset_mv 1.305, follower_headroom_mv 283.2, one_side_mismatch_pct 0.3415, one_side_offset_mv 1098, follower_current_ua 33.56 | mismatch_pct 0.243 against 0.0465 at tt; ileak_pa 126.6 against 7.049 at tt; residue_fc 0.118 against 0.02598 at tt; follower_offset_mv 1.305 against 0.5686 at tt; one_side_mismatch_pct 0.3415 against 0.0462 at tt |
| cp | ff_rc_high | vend 0.8659, tnear 9.93e-06, unit_ua 0.4671, icp_up_ua 14.01, icp_dn_ua 14.01, icp_up_lo_ua 14.01, icp_dn_lo_ua 14, icp_up_hi_ua 14, icp_dn_hi_ua 14.02, mismatch_pct 0.1065, r_kohm 11.25, icp_r_v 0.1576, icp_supply_ua 37.27, ileak_pa 7.958, residue_fc 0.2054, vhold0_v 0.7087, vhold1_v 0.7873, vhold2_v 0.8659, thold_us 8.93, follower_offset_mv 1.14, follower_headroom_mv 234.7, one_side_mismatch_pct 0.1245, one_side_offset_mv 1141, follower_current_ua 26.44 | mismatch_pct 0.1065 against 0.0465 at tt; residue_fc 0.2054 against 0.02598 at tt; follower_offset_mv 1.14 against 0.5686 at tt; one_side_mismatch_pct 0.1245 against 0.0462 at tt |
| reg | tt | g 1.108, v0_mv 383.8, g_error_pct 0.7705, err_0p2ma_mv 0.3521, err_1p4ma_mv 0.2276, err_2p7ma_mv 0.4088, err_max_mv 0.4088, iq_ua 119.6, iq_2p7ma_ua 145.9, ib_ua 10.08, follow_low_v 0.39, follow_high_v 1.015, err_trough_mv 1.163, vclamp_v 1.505, clamp_margin_mv 68.08, iq_clamped_ua 145.1, bw_point 6.368e+07, bw_mhz_light 43.72, bw_mhz_heavy 67.54, bw_mhz_2p7ma 63.03, f_cross 4.046e+07, phase_cross -108.7, pm_0p2ma_deg 48.13, fc_0p2ma_mhz 24.7, pm_0p7ma_deg 53.61, fc_0p7ma_mhz 34.52, pm_1p4ma_deg 58.01, fc_1p4ma_mhz 38.81, pm_2p7ma_deg 66.04, fc_2p7ma_mhz 39.97, pm_min_deg 48.13, psrr_1mhz_db 42.39, psrr_trough_db 41.52, noise_uv_rms 209.7, noise_1mhz_nv 21.53, offset_current_pa 0.4728, fb_transfer_kohm 17.42, noise_v0_nv 8.235, noise_rest_nv 19.89, before 1.381, t90 2.587e-08, rise_0p6_ns 6.042, overshoot_0p6_pct 11.01, rise_0p75_ns 5.774, overshoot_0p75_pct 10.66, rise_0p9_ns 5.873, overshoot_0p9_pct 8.891, overshoot_0p2ma_pct 19.91, overshoot_0p7ma_pct 14.75, overshoot_1p4ma_pct 8.9, overshoot_2p7ma_pct 0.05518, overshoot_max_pct 19.91, t_up 3.315e-08, t_down 3.407e-07, settle_up_ns 13.15, settle_down_ns 20.72, ripple_mvpp 16.12, vclamp_peak_v 1.584, clamp_pp_mv 0.37, vreg_off_mv 6.939e-06, iq_off_ua 0.0004146, t_on 5.397e-06, t_near 7.874e-06, t_on_ns 5387, t_2mv_us 7.864, start_overshoot_mv 0.032, iq_125c_ua 140.5, ib_125c_ua 12.56, v0_m40c_mv 340.4, g_m40c 1.108, v0_27c_mv 383.5, g_27c 1.109, v0_125c_mv 457.6, g_125c 1.121, v0_coefficient_mv_per_k 0.7105 |  |
| reg | slow_cold | g 1.107, v0_mv 308.1, g_error_pct 0.6591, err_0p2ma_mv 0.2238, err_1p4ma_mv 0.09236, err_2p7ma_mv 0.2374, err_max_mv 0.2374, iq_ua 97.05, iq_2p7ma_ua 121.4, ib_ua 6.885, follow_low_v 0.3, follow_high_v 1.015, err_trough_mv 1.114, vclamp_v 1.428, clamp_margin_mv 68, iq_clamped_ua 117.3, bw_point 4.338e+07, bw_mhz_light 25.9, bw_mhz_heavy 38.92, bw_mhz_2p7ma 32.21, f_cross 3.191e+07, phase_cross -104.9, pm_0p2ma_deg 54.41, fc_0p2ma_mhz 15.85, pm_0p7ma_deg 58.19, fc_0p7ma_mhz 23.12, pm_1p4ma_deg 62.18, fc_1p4ma_mhz 26.29, pm_2p7ma_deg 71, fc_2p7ma_mhz 25.78, pm_min_deg 54.41, psrr_1mhz_db 40.56, psrr_trough_db 39.52, noise_uv_rms 188, noise_1mhz_nv 19.95, offset_current_pa 0.3987, fb_transfer_kohm 15.57, noise_v0_nv 6.207, noise_rest_nv 18.96, before 1.304, t90 2.705e-08, rise_0p6_ns 7.736, overshoot_0p6_pct 8.245, rise_0p75_ns 6.905, overshoot_0p75_pct 8.356, rise_0p9_ns 7.052, overshoot_0p9_pct 7.335, overshoot_0p2ma_pct 15.74, overshoot_0p7ma_pct 12.21, overshoot_1p4ma_pct 7.339, overshoot_2p7ma_pct 0.051, overshoot_max_pct 15.74, t_up 3.718e-08, t_down 3.451e-07, settle_up_ns 17.18, settle_down_ns 25.1, ripple_mvpp 15.58, vclamp_peak_v 1.535, clamp_pp_mv 0.69, vreg_off_mv 2.449e-06, iq_off_ua 4.479e-05, t_on 8.24e-06, t_near 1.085e-05, t_on_ns 8230, t_2mv_us 10.84, start_overshoot_mv 0.492, iq_125c_ua 126.4, ib_125c_ua 10.55, v0_m40c_mv 307.9, g_m40c 1.107, v0_27c_mv 348.9, g_27c 1.108, v0_125c_mv 423.2, g_125c 1.113, v0_coefficient_mv_per_k 0.6983 | err_1p4ma_mv 0.09236 against 0.2276 at tt; vreg_off_mv 2.449e-06 against 6.939e-06 at tt; iq_off_ua 4.479e-05 against 0.0004146 at tt; start_overshoot_mv 0.492 against 0.032 at tt |
| reg | fast_hot |  | ngspice: Error: measure  f_cross  when(WHEN) : out of interval |
| reg | ss_rc_low | g 1.121, v0_mv 434.5, g_error_pct 1.905, err_0p2ma_mv 3.125, err_1p4ma_mv 2.344, err_2p7ma_mv 19.06, err_max_mv 19.06, iq_ua 163.7, iq_2p7ma_ua 202.9, ib_ua 15.48, follow_low_v 0.495, follow_high_v 1.035, err_trough_mv 3.512, vclamp_v 1.603, clamp_margin_mv 103.8, iq_clamped_ua 212.9, bw_point 4.969e+06, bw_mhz_light 50.66, bw_mhz_heavy 29.48, bw_mhz_2p7ma 4.969, f_cross 1.576e+06, phase_cross -29.38, pm_0p2ma_deg 36.52, fc_0p2ma_mhz 29.97, pm_0p7ma_deg 46.39, fc_0p7ma_mhz 38.99, pm_1p4ma_deg 55.72, fc_1p4ma_mhz 27.22, pm_2p7ma_deg 75.44, fc_2p7ma_mhz 1.576, pm_min_deg 36.52, psrr_1mhz_db 25.11, psrr_trough_db 21.76, noise_uv_rms 223.9, noise_1mhz_nv 24.78, offset_current_pa 0.5616, fb_transfer_kohm 19.56, noise_v0_nv 10.98, noise_rest_nv 22.21, before 1.436, t90 2.804e-08, rise_0p6_ns 5.723, overshoot_0p6_pct 14.76, rise_0p75_ns 5.507, overshoot_0p75_pct 13.4, rise_0p9_ns 8.036, overshoot_0p9_pct 0.06959, overshoot_0p2ma_pct 30.74, overshoot_0p7ma_pct 20.48, overshoot_1p4ma_pct 10.02, overshoot_2p7ma_pct 0.9312, overshoot_max_pct 30.74, t_up 3.275e-08, t_down 3.364e-07, settle_up_ns 12.75, settle_down_ns 16.41, ripple_mvpp 17.32, vclamp_peak_v 1.608, clamp_pp_mv 0.009, vreg_off_mv 0.0008053, iq_off_ua 0.0112, t_on 7.213e-06, t_near 1.049e-05, t_on_ns 7203, t_2mv_us 10.48, start_overshoot_mv 0.32, iq_125c_ua 167, ib_125c_ua 15.48, v0_m40c_mv 313.3, g_m40c 1.107, v0_27c_mv 359.9, g_27c 1.108, v0_125c_mv 431.1, g_125c 1.123, v0_coefficient_mv_per_k 0.7137 | g_error_pct 1.905 against 0.7705 at tt; err_0p2ma_mv 3.125 against 0.3521 at tt; err_1p4ma_mv 2.344 against 0.2276 at tt; err_2p7ma_mv 19.06 against 0.4088 at tt; err_max_mv 19.06 against 0.4088 at tt; err_trough_mv 3.512 against 1.163 at tt; bw_point 4.969e+06 against 6.368e+07 at tt; bw_mhz_heavy 29.48 against 67.54 at tt; bw_mhz_2p7ma 4.969 against 63.03 at tt; f_cross 1.576e+06 against 4.046e+07 at tt; phase_cross -29.38 against -108.7 at tt; fc_2p7ma_mhz 1.576 against 39.97 at tt; overshoot_0p9_pct 0.06959 against 8.891 at tt; overshoot_2p7ma_pct 0.9312 against 0.05518 at tt; clamp_pp_mv 0.009 against 0.37 at tt; vreg_off_mv 0.0008053 against 6.939e-06 at tt; iq_off_ua 0.0112 against 0.0004146 at tt; start_overshoot_mv 0.32 against 0.032 at tt |
| reg | ff_rc_high | g 1.077, v0_mv 391.4, g_error_pct -2.111, err_0p2ma_mv 6.41, err_1p4ma_mv 6.316, err_2p7ma_mv 6.336, err_max_mv 6.41, iq_ua 101.8, iq_2p7ma_ua 126.8, ib_ua 7.201, follow_low_v 0.405, follow_high_v 0.95, err_trough_mv 7.302, vclamp_v 1.41, clamp_margin_mv -4.114, iq_clamped_ua 120.6, bw_point 4.308e+08, bw_mhz_light 37.49, bw_mhz_heavy 62.23, bw_mhz_2p7ma 63.02, f_cross 5.627e+07, phase_cross -122.7, pm_0p2ma_deg 47.26, fc_0p2ma_mhz 21.74, pm_0p7ma_deg 49.59, fc_0p7ma_mhz 31.8, pm_1p4ma_deg 52.05, fc_1p4ma_mhz 37.03, pm_2p7ma_deg 57.29, fc_2p7ma_mhz 40.31, pm_min_deg 47.26, psrr_1mhz_db 43.13, psrr_trough_db 42.88, noise_uv_rms 199, noise_1mhz_nv 19.79, offset_current_pa 0.4041, fb_transfer_kohm 15.57, noise_v0_nv 6.292, noise_rest_nv 18.76, before 1.368, t90 2.619e-08, rise_0p6_ns 6.437, overshoot_0p6_pct 7.949, rise_0p75_ns 6.185, overshoot_0p75_pct 7.67, rise_0p9_ns 6.187, overshoot_0p9_pct 6.904, overshoot_0p2ma_pct 14.18, overshoot_0p7ma_pct 11.19, overshoot_1p4ma_pct 6.914, overshoot_2p7ma_pct 0.0506, overshoot_max_pct 14.18, t_up 3.552e-08, t_down 3.452e-07, settle_up_ns 15.52, settle_down_ns 25.2, ripple_mvpp 15.16, vclamp_peak_v 1.507, clamp_pp_mv 0.264, vreg_off_mv 1.584e-05, iq_off_ua 0.0001163, t_on 6.563e-06, t_near 9.221e-06, t_on_ns 6553, t_2mv_us 9.211, start_overshoot_mv 0.083, iq_125c_ua 125.9, ib_125c_ua 10.76, v0_m40c_mv 392.5, g_m40c 1.069, v0_27c_mv 428, g_27c 1.081, v0_125c_mv 489, g_125c 1.118, v0_coefficient_mv_per_k 0.5853 | g_error_pct -2.111 against 0.7705 at tt; err_0p2ma_mv 6.41 against 0.3521 at tt; err_1p4ma_mv 6.316 against 0.2276 at tt; err_2p7ma_mv 6.336 against 0.4088 at tt; err_max_mv 6.41 against 0.4088 at tt; err_trough_mv 7.302 against 1.163 at tt; clamp_margin_mv -4.114 against 68.08 at tt; bw_point 4.308e+08 against 6.368e+07 at tt; vreg_off_mv 1.584e-05 against 6.939e-06 at tt; iq_off_ua 0.0001163 against 0.0004146 at tt; start_overshoot_mv 0.083 against 0.032 at tt |
| pfd | tt | reset_ps 282.3, ipfd_ua 38.31, up_rise 8.541e-08, upb_fall 8.541e-08, up_fall 8.67e-08, upb_rise 8.669e-08, dn_rise 8.641e-08, dnb_fall 8.642e-08, dn_fall 8.669e-08, dnb_rise 8.669e-08, up_1ns_ps 1287, skew_ps 6.68, wide_at_1p5 0, wide_at_2p5 1 |  |
| pfd | slow_cold | reset_ps 393.9, ipfd_ua 38.32, up_rise 8.553e-08, upb_fall 8.554e-08, up_fall 8.692e-08, upb_rise 8.692e-08, dn_rise 8.653e-08, dnb_fall 8.654e-08, dn_fall 8.692e-08, dnb_rise 8.692e-08, up_1ns_ps 1398, skew_ps 9.25, wide_at_1p5 0, wide_at_2p5 0 | wide_at_2p5 0 against 1 at tt |
| pfd | fast_hot | reset_ps 243.5, ipfd_ua 38.17, up_rise 8.539e-08, upb_fall 8.54e-08, up_fall 8.664e-08, upb_rise 8.664e-08, dn_rise 8.64e-08, dnb_fall 8.64e-08, dn_fall 8.664e-08, dnb_rise 8.663e-08, up_1ns_ps 1250, skew_ps 8.16, wide_at_1p5 0, wide_at_2p5 1 |  |
| pfd | ss_rc_low | reset_ps 345.8, ipfd_ua 35.32, up_rise 8.553e-08, upb_fall 8.553e-08, up_fall 8.688e-08, upb_rise 8.687e-08, dn_rise 8.653e-08, dnb_fall 8.654e-08, dn_fall 8.688e-08, dnb_rise 8.687e-08, up_1ns_ps 1357, skew_ps 9.16, wide_at_1p5 0, wide_at_2p5 1 |  |
| pfd | ff_rc_high | reset_ps 233, ipfd_ua 42.21, up_rise 8.534e-08, upb_fall 8.533e-08, up_fall 8.657e-08, upb_rise 8.657e-08, dn_rise 8.634e-08, dnb_fall 8.634e-08, dn_fall 8.657e-08, dnb_rise 8.657e-08, up_1ns_ps 1236, skew_ps 4.24, wide_at_1p5 0, wide_at_2p5 1 |  |
| vwin | tt | vlo_v 0.5795, vhi_v 0.9202, kick_uv 61, ivwin_ua 6.964, ivwin_off_na 2.15 |  |
| vwin | slow_cold |  | ngspice: Error: measure  vlo_v  find(AT) : out of interval |
| vwin | fast_hot | vlo_v 0.5508, vhi_v 0.8769, kick_uv 71.6, ivwin_ua 8.662, ivwin_off_na 922.9 | ivwin_off_na 922.9 against 2.15 at tt |
| vwin | ss_rc_low | vlo_v 0.5509, vhi_v 0.8761, kick_uv 61.4, ivwin_ua 7.286, ivwin_off_na 40.72 | ivwin_off_na 40.72 against 2.15 at tt |
| vwin | ff_rc_high | vlo_v 0.609, vhi_v 0.966, kick_uv 60.4, ivwin_ua 6.848, ivwin_off_na 0.4 | ivwin_off_na 0.4 against 2.15 at tt |
| divider | tt | t1 5.514e-08, t2 6.414e-08, t3 7.314e-08, fb_fall 6.322e-08, clk_time 1.073e-08, fb_period_n18_ns 20, fb_period_n9_ns 10, idiv_ua 111.8, n_ok 10, p2_period_ns 8.889, p12_period_ns 20, presc_ok_2ghz 1, fb_delay_ps 218.4, fb_high_ns 1.165, clk_rise_ps 78.75 |  |
| divider | slow_cold | t1 5.223e-08, t2 6.123e-08, t3 7.023e-08, fb_fall 5.666e-08, clk_time 1.075e-08, fb_period_n18_ns 20, fb_period_n9_ns 10, idiv_ua 102.1, n_ok 10, p2_period_ns 8.889, p12_period_ns 20, presc_ok_2ghz 1, fb_delay_ps 281.9, fb_high_ns 1.187, clk_rise_ps 107.9 |  |
| divider | fast_hot | t1 5.514e-08, t2 6.414e-08, t3 7.314e-08, fb_fall 6.321e-08, clk_time 1.073e-08, fb_period_n18_ns 20, fb_period_n9_ns 10, idiv_ua 114.9, n_ok 10, p2_period_ns 8.889, p12_period_ns 20, presc_ok_2ghz 1, fb_delay_ps 215.4, fb_high_ns 1.157, clk_rise_ps 79.71 |  |
| divider | ss_rc_low | t1 5.522e-08, t2 6.422e-08, t3 7.322e-08, fb_fall 6.331e-08, clk_time 1.074e-08, fb_period_n18_ns 20, fb_period_n9_ns 10, idiv_ua 110, n_ok 10, p2_period_ns 8.889, p12_period_ns 20, presc_ok_2ghz 1, fb_delay_ps 289, fb_high_ns 1.176, clk_rise_ps 93.54 |  |
| divider | ff_rc_high | t1 5.609e-08, t2 6.509e-08, t3 7.409e-08, fb_fall 6.539e-08, clk_time 1.073e-08, fb_period_n18_ns 20, fb_period_n9_ns 10, idiv_ua 114.9, n_ok 10, p2_period_ns 8.889, p12_period_ns 20, presc_ok_2ghz 1, fb_delay_ps 169.9, fb_high_ns 1.159, clk_rise_ps 73.14 |  |
| div8 | tt | t1 1.085e-08, t5 2.685e-08, div8_period_ns 8.889, idiv8_ua 44.83, idiv8_off_na 2.163, div8_ok_2ghz 1 |  |
| div8 | slow_cold | t1 1.302e-08, t5 2.902e-08, div8_period_ns 8.889, idiv8_ua 41.28, idiv8_off_na 0.3475, div8_ok_2ghz 1 | idiv8_off_na 0.3475 against 2.163 at tt |
| div8 | fast_hot | t1 1.082e-08, t5 2.682e-08, div8_period_ns 8.889, idiv8_ua 45.06, idiv8_off_na 727.9, div8_ok_2ghz 1 | idiv8_off_na 727.9 against 2.163 at tt |
| div8 | ss_rc_low | t1 1.1e-08, t5 2.7e-08, div8_period_ns 8.889, idiv8_ua 43.99, idiv8_off_na 30.8, div8_ok_2ghz 1 | idiv8_off_na 30.8 against 2.163 at tt |
| div8 | ff_rc_high | t1 1.275e-08, t5 2.875e-08, div8_period_ns 8.889, idiv8_ua 45.87, idiv8_off_na 1.048, div8_ok_2ghz 1 | idiv8_off_na 1.048 against 2.163 at tt |
| buf | tt | t1 2.003e-07, t9 2.042e-07, r1 2.008e-07, in1 2e-07, buf_ok_900 1, buf_ok_450 1, buf_ok_2ghz 1, duty_hs_pct 50.55, delay_hs_ps 253.5, ibuf_900_ua 200.8, ibuf_off_na 3.204, clk_hs_off_max_v 3.779e-05 |  |
| buf | slow_cold | t1 2.003e-07, t9 2.043e-07, r1 2.01e-07, in1 2e-07, buf_ok_900 1, buf_ok_450 1, buf_ok_2ghz 1, duty_hs_pct 50.58, delay_hs_ps 389.7, ibuf_900_ua 185.1, ibuf_off_na 0.1307, clk_hs_off_max_v 4.518e-05 | ibuf_off_na 0.1307 against 3.204 at tt |
| buf | fast_hot | t1 2.002e-07, t9 2.042e-07, r1 2.008e-07, in1 2e-07, buf_ok_900 1, buf_ok_450 1, buf_ok_2ghz 1, duty_hs_pct 50.67, delay_hs_ps 220, ibuf_900_ua 198.2, ibuf_off_na 547.5, clk_hs_off_max_v 0.0003019 | ibuf_off_na 547.5 against 3.204 at tt; clk_hs_off_max_v 0.0003019 against 3.779e-05 at tt |
| buf | ss_rc_low | t1 2.003e-07, t9 2.043e-07, r1 2.009e-07, in1 2e-07, buf_ok_900 1, buf_ok_450 1, buf_ok_2ghz 1, duty_hs_pct 53.51, delay_hs_ps 347.8, ibuf_900_ua 192.1, ibuf_off_na 76.22, clk_hs_off_max_v 9.468e-05 | ibuf_off_na 76.22 against 3.204 at tt; clk_hs_off_max_v 9.468e-05 against 3.779e-05 at tt |
| buf | ff_rc_high | t1 2.002e-07, t9 2.042e-07, r1 2.008e-07, in1 2e-07, buf_ok_900 1, buf_ok_450 1, buf_ok_2ghz 1, duty_hs_pct 49.16, delay_hs_ps 193.2, ibuf_900_ua 209.5, ibuf_off_na 0.4412, clk_hs_off_max_v 3.713e-05 | ibuf_off_na 0.4412 against 3.204 at tt |
| ring | tt | overlap_min_pct 76.58, f_low_mhz 150.4, f_high_mhz 1580, f_vmid_b0_mhz 244.6, f_vmid_b1_mhz 307.6, f_vmid_b2_mhz 386.8, f_vmid_b3_mhz 485.4, f_vmid_b4_mhz 607.5, f_vmid_b5_mhz 758, f_vmid_b6_mhz 944.5, f_vmid_b7_mhz 1183, step_b0_b1 1.258, step_b1_b2 1.257, step_b2_b3 1.255, step_b3_b4 1.252, step_b4_b5 1.248, step_b5_b6 1.246, step_b6_b7 1.253, f_low_b0_mhz 150.4, f_high_b0_mhz 337.9, f_low_b7_mhz 764.6, f_high_b7_mhz 1580, band_n9 3, vlock_n9_v 0.7121, kvco_n9_mhz_per_v 930.8, band_n10 3, vlock_n10_v 0.7658, kvco_n10_mhz_per_v 928.8, band_n11 4, vlock_n11_v 0.7002, kvco_n11_mhz_per_v 1153, band_n12 4, vlock_n12_v 0.7435, kvco_n12_mhz_per_v 1153, band_n13 4, vlock_n13_v 0.7869, kvco_n13_mhz_per_v 1149, band_n14 5, vlock_n14_v 0.709, kvco_n14_mhz_per_v 1413, band_n15 5, vlock_n15_v 0.7444, kvco_n15_mhz_per_v 1412, band_n16 5, vlock_n16_v 0.7798, kvco_n16_mhz_per_v 1407, band_n17 5, vlock_n17_v 0.8154, kvco_n17_mhz_per_v 1400, band_n18 6, vlock_n18_v 0.724, kvco_n18_mhz_per_v 1704, lock_unreached 0, settle_drift_max_pct 0.1434, ring_to_clk_hs_max_pct 0.01991, vreg_lag_max_mv 9.606, f_power_point_mhz 898.6, ivdd_ma 1.303, ivdd_reg_ma 1.029, ivdd_buf_ma 0.274, ivreg_ma 0.9244, pbuf_mw 0.4933, ivdd_bias_ua 10.06, ib_reg_ua 10.08, r1_pmos_vth_v 0.3507, r1_pmos_ua_per_um 38.49, r1_vreg_v 0.9937, r1_nmos_vth_v 0.5337, r1_nmos_ua_per_um 76.92, cpu_s 0.006712 |  |
| ring | slow_cold | overlap_min_pct 83.27, f_low_mhz 67.79, f_high_mhz 1387, f_vmid_b0_mhz 154.1, f_vmid_b1_mhz 195.2, f_vmid_b2_mhz 248, f_vmid_b3_mhz 315.8, f_vmid_b4_mhz 403.9, f_vmid_b5_mhz 520.8, f_vmid_b6_mhz 686, f_vmid_b7_mhz 914.3, step_b0_b1 1.267, step_b1_b2 1.27, step_b2_b3 1.274, step_b3_b4 1.279, step_b4_b5 1.29, step_b5_b6 1.317, step_b6_b7 1.333, f_low_b0_mhz 67.79, f_high_b0_mhz 247.6, f_low_b7_mhz 432.8, f_high_b7_mhz 1387, band_n9 4, vlock_n9_v 0.7885, kvco_n9_mhz_per_v 1200, band_n10 5, vlock_n10_v 0.7361, kvco_n10_mhz_per_v 1496, band_n11 5, vlock_n11_v 0.7692, kvco_n11_mhz_per_v 1511, band_n12 5, vlock_n12_v 0.8022, kvco_n12_mhz_per_v 1519, band_n13 6, vlock_n13_v 0.7306, kvco_n13_mhz_per_v 1847, band_n14 6, vlock_n14_v 0.7574, kvco_n14_mhz_per_v 1875, band_n15 6, vlock_n15_v 0.7838, kvco_n15_mhz_per_v 1888, band_n16 6, vlock_n16_v 0.8102, kvco_n16_mhz_per_v 1894, band_n17 7, vlock_n17_v 0.7237, kvco_n17_mhz_per_v 2436, band_n18 7, vlock_n18_v 0.7441, kvco_n18_mhz_per_v 2435, lock_unreached 0, settle_drift_max_pct 0.339, ring_to_clk_hs_max_pct 0.07261, vreg_lag_max_mv 9.021, f_power_point_mhz 898, ivdd_ma 0.9672, ivdd_reg_ma 0.7175, ivdd_buf_ma 0.2497, ivreg_ma 0.6381, pbuf_mw 0.427, ivdd_bias_ua 7.021, ib_reg_ua 6.885, r1_pmos_vth_v 0.5976, r1_pmos_ua_per_um 16.69, r1_vreg_v 0.9174, r1_nmos_vth_v 0.6178, r1_nmos_ua_per_um 51.69, cpu_s 0.006397 | f_low_mhz 67.79 against 150.4 at tt; f_low_b0_mhz 67.79 against 150.4 at tt; settle_drift_max_pct 0.339 against 0.1434 at tt; ring_to_clk_hs_max_pct 0.07261 against 0.01991 at tt; r1_pmos_ua_per_um 16.69 against 38.49 at tt |
| ring | fast_hot |  | no figures printed |
| ring | ss_rc_low | overlap_min_pct 73.8, f_low_mhz 164.8, f_high_mhz 1306, f_vmid_b0_mhz 245.8, f_vmid_b1_mhz 307, f_vmid_b2_mhz 382.1, f_vmid_b3_mhz 473.1, f_vmid_b4_mhz 581.3, f_vmid_b5_mhz 706.7, f_vmid_b6_mhz 850.3, f_vmid_b7_mhz 1023, step_b0_b1 1.249, step_b1_b2 1.245, step_b2_b3 1.238, step_b3_b4 1.229, step_b4_b5 1.216, step_b5_b6 1.203, step_b6_b7 1.204, f_low_b0_mhz 164.8, f_high_b0_mhz 321.9, f_low_b7_mhz 713, f_high_b7_mhz 1306, band_n9 3, vlock_n9_v 0.7191, kvco_n9_mhz_per_v 750.4, band_n10 3, vlock_n10_v 0.7863, kvco_n10_mhz_per_v 738.1, band_n11 4, vlock_n11_v 0.7156, kvco_n11_mhz_per_v 913.1, band_n12 4, vlock_n12_v 0.7707, kvco_n12_mhz_per_v 900.7, band_n13 5, vlock_n13_v 0.698, kvco_n13_mhz_per_v 1096, band_n14 5, vlock_n14_v 0.7439, kvco_n14_mhz_per_v 1083, band_n15 5, vlock_n15_v 0.7903, kvco_n15_mhz_per_v 1070, band_n16 6, vlock_n16_v 0.7106, kvco_n16_mhz_per_v 1282, band_n17 6, vlock_n17_v 0.7498, kvco_n17_mhz_per_v 1267, band_n18 6, vlock_n18_v 0.7895, kvco_n18_mhz_per_v 1252, lock_unreached 0, settle_drift_max_pct 0.1895, ring_to_clk_hs_max_pct 0.01879, vreg_lag_max_mv 16.7, f_power_point_mhz 899.4, ivdd_ma 1.448, ivdd_reg_ma 1.185, ivdd_buf_ma 0.2633, ivreg_ma 1.038, pbuf_mw 0.4503, ivdd_bias_ua 15.49, ib_reg_ua 15.48, r1_pmos_vth_v 0.2599, r1_pmos_ua_per_um 40.51, r1_vreg_v 1.054, r1_nmos_vth_v 0.473, r1_nmos_ua_per_um 72.71, cpu_s 325.5 | cpu_s 325.5 against 0.006712 at tt |
| ring | ff_rc_high | overlap_min_pct 72.99, f_low_mhz 158.2, f_high_mhz 1942, f_vmid_b0_mhz 266.4, f_vmid_b1_mhz 336.9, f_vmid_b2_mhz 427, f_vmid_b3_mhz 541.7, f_vmid_b4_mhz 689.3, f_vmid_b5_mhz 878.5, f_vmid_b6_mhz 1131, f_vmid_b7_mhz 1463, step_b0_b1 1.265, step_b1_b2 1.267, step_b2_b3 1.269, step_b3_b4 1.272, step_b4_b5 1.275, step_b5_b6 1.287, step_b6_b7 1.294, f_low_b0_mhz 158.2, f_high_b0_mhz 365.4, f_low_b7_mhz 916.1, f_high_b7_mhz 1942, band_n9 2, vlock_n9_v 0.7764, kvco_n9_mhz_per_v 870.6, band_n10 3, vlock_n10_v 0.7123, kvco_n10_mhz_per_v 1103, band_n11 3, vlock_n11_v 0.7576, kvco_n11_mhz_per_v 1102, band_n12 3, vlock_n12_v 0.803, kvco_n12_mhz_per_v 1097, band_n13 4, vlock_n13_v 0.7218, kvco_n13_mhz_per_v 1391, band_n14 4, vlock_n14_v 0.7577, kvco_n14_mhz_per_v 1390, band_n15 4, vlock_n15_v 0.7937, kvco_n15_mhz_per_v 1386, band_n16 5, vlock_n16_v 0.705, kvco_n16_mhz_per_v 1740, band_n17 5, vlock_n17_v 0.7337, kvco_n17_mhz_per_v 1742, band_n18 5, vlock_n18_v 0.7624, kvco_n18_mhz_per_v 1740, lock_unreached 0, settle_drift_max_pct 0.2607, ring_to_clk_hs_max_pct 0.07571, vreg_lag_max_mv 9.742, f_power_point_mhz 898.7, ivdd_ma 1.629, ivdd_reg_ma 1.338, ivdd_buf_ma 0.2916, ivreg_ma 1.246, pbuf_mw 0.5511, ivdd_bias_ua 7.158, ib_reg_ua 7.201, r1_pmos_vth_v 0.3768, r1_pmos_ua_per_um 44.22, r1_vreg_v 0.9808, r1_nmos_vth_v 0.5677, r1_nmos_ua_per_um 92.63, cpu_s 726.3 | ring_to_clk_hs_max_pct 0.07571 against 0.01991 at tt; cpu_s 726.3 against 0.006712 at tt |
