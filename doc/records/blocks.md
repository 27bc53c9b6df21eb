# Block benches

Made by `make -j2 blocks` at commit d3d8afe+, from the schematics with wire loads. Each row runs `signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0`, and the mismatch row `--samples 20` at typical. A run that signoff did not finish is written as failed, with its first message.

| Bench | Corner | Result | Figures |
|---|---|---|---|
| collapse_detector | fast_hot | ran | trip_v=1.651, bias_a=7.635e-08, clear_a=-0.0003019, leak_a=-5.56e-12, trip_over_vin_v=0.3309, lock_low_v=2.211, margin_mv=559.8, bias_na=76.35, leak_pa=5.56, clear_ua=301.9 |
| collapse_detector | slow_cold | ran | trip_v=1.629, bias_a=1.769e-08, clear_a=-9.869e-05, leak_a=-1.833e-15, trip_over_vin_v=0.549, lock_low_v=1.803, margin_mv=174.3, bias_na=17.69, leak_pa=0.001833, clear_ua=98.69 |
| collapse_detector | typical | ran | trip_v=1.641, bias_a=4.256e-08, clear_a=-0.0001931, leak_a=-7.329e-14, trip_over_vin_v=0.441, lock_low_v=2.007, margin_mv=366, bias_na=42.56, leak_pa=0.07329, clear_ua=193.1 |
| ctrl_cosim | typical | ran | t_first=3.578e-06, t_second=4.912e-06, vin_level=1.2, up_v=6.841e-08..1.2, down_v=6.817e-08..1.2, s0_v=6.823e-08..1.2, s1_v=6.817e-08..1.2, s2_v=6.817e-08..1.2, up_area=6.724e-06, down_area=2.244e-06, decision_mismatches=0 |
| power_train_open_loop | typical | failed (exit 1):  | ngspice: doAnalyses: TRAN:  Timestep too small; time =4.778e-08, timestep =1.25e-21: trouble with node "vin" |
| ring_floor | fast_hot | ran | t_last=none, t_first=1.494e-05, f_floor_khz=80.3 |
| ring_floor | slow_cold | ran | t_last=none, t_first=7.519e-05, f_floor_khz=15.96 |
| ring_floor | typical | ran | t_last=none, t_first=3.186e-05, f_floor_khz=37.65 |
| ring_frequency | fast_hot | failed (exit 1):  | ngspice: doAnalyses: TRAN:  Timestep too small; time =4.676e-07, timestep =6.25e-22: trouble with node "vin" |
| ring_frequency | slow_cold | failed (exit 1):  | ngspice had not finished after 30 minutes (patience =3 triples every time-out); see build/records/blocks/ring_frequency.slow_cold/spec/ring_frequency/slow_cold/run.log |
| ring_frequency | typical | failed (exit 1):  | ngspice: doAnalyses: TRAN:  Timestep too small; time =6.978e-07, timestep =6.25e-22: trouble with node "vin" |
| sensing_decisions | fast_hot | ran | ladder_current=1.532e-06, ladder_ua=1.532, vdiv_settled=1.321, vout_settled=2.312, ratio_error_pct=-0.0005948, f_corner=3.301e+06, filter_tau_ns=48.22, res_time=1.179e-08..1.407e-08, out_p=3.736e-06..1.32, out_n=3.736e-06..1.32, vdiv_before=1.3..1.34, vdiv_min=1.161..1.19, diff_before=-0.02..0.02, t_split=2.01e-06..8.256e-06, diff_max=-0.0158..0.02, diff_min=-0.02001..0.01578, residual=1.3..1.34, e_cmp=3.588e-13..4.025e-13, e_up=1.588e-13..1.693e-13, e_down=3.677e-14..3.865e-14, vout_end=2.275..2.345, wrong_decisions=0, res_ns_max=14.07, e_cmp_pj_max=0.4025, e_up_pj_max=0.1693, kick_diff_mv_max=1.297, kick_peak_mv_max=149.7, residual_mv_max=0.01714 |
| sensing_decisions | slow_cold | ran | ladder_current=6.12e-07, ladder_ua=0.612, vdiv_settled=1.081, vout_settled=1.892, ratio_error_pct=-0.0009647, f_corner=1.466e+06, filter_tau_ns=108.6, res_time=1.742e-08..2.061e-08, out_p=5.536e-09..1.08, out_n=5.536e-09..1.08, vdiv_before=1.06..1.1, vdiv_min=0.9894..1.02, diff_before=-0.01997..0.01999, t_split=2.016e-06..8.258e-06, diff_max=-0.01641..0.01999, diff_min=-0.01998..0.01639, residual=1.06..1.1, e_cmp=1.61e-13..1.776e-13, e_up=1.026e-13..1.121e-13, e_down=1.458e-14..1.516e-14, vout_end=1.855..1.925, wrong_decisions=0, res_ns_max=20.61, e_cmp_pj_max=0.1776, e_up_pj_max=0.1121, kick_diff_mv_max=1.738, kick_peak_mv_max=80.02, residual_mv_max=0.05857 |
| sensing_decisions | typical | ran | ladder_current=9.456e-07, ladder_ua=0.9456, vdiv_settled=1.201, vout_settled=2.102, ratio_error_pct=-0.0007851, f_corner=2.133e+06, filter_tau_ns=74.61, res_time=1.348e-08..1.584e-08, out_p=9.735e-08..1.2, out_n=9.735e-08..1.2, vdiv_before=1.18..1.22, vdiv_min=1.074..1.104, diff_before=-0.02..0.02, t_split=2.012e-06..8.256e-06, diff_max=-0.01609..0.02, diff_min=-0.02..0.01606, residual=1.18..1.22, e_cmp=2.467e-13..2.743e-13, e_up=1.258e-13..1.356e-13, e_down=1.949e-14..2.043e-14, vout_end=2.065..2.135, wrong_decisions=0, res_ns_max=15.84, e_cmp_pj_max=0.2743, e_up_pj_max=0.1356, kick_diff_mv_max=1.643, kick_peak_mv_max=116.5, residual_mv_max=0.02357 |
| sensing_offset | mismatch | ran | held=-0.01464..0.01542(sigma 0.00714), high=8.377e-08..1.2(sigma 0.6), low=8.464e-08..1.2(sigma 0.6), offset_mv=-6.144..6.8386(sigma 3.28) |
| upper_stage_switch | slow_cold | ran | t_start=2.865e-07, t_stop=5.525e-07, q_out_reverse=1.965e-14, q_out_forward=3.409e-12, q_in_reverse=5.718e-15, q_in_forward=3.388e-12, t_n_on=3.723e-07, t_p_on=2.883e-07, v_top_n=0.9582, v_in_n=1.08, i_n=8.698e-05, v_top_p=2.006, v_out_p=1.89, i_p=-9.554e-05, q_reverse_out_fc=9.825, q_forward_out_pc=1.704, q_reverse_in_fc=2.859, q_forward_in_pc=1.694, reverse_pct=0.5765, r_on_n_ohm=1400, r_on_p_ohm=1208 |
| vctr_pump | fast_hot | ran | v0=0.2..1, v1=0.2018..1.002, v2=0.2005..0.9997, v3=0.2505..1.048, v4=0.2055..0.9912, v5=0.2055..0.9912, up0_low_mv=1.805, down0_low_mv=1.311, up5_low_mv=1.562, down5_low_mv=1.405, drift_low_units=0.002567, up0_high_mv=1.605, down0_high_mv=1.947, up5_high_mv=1.505, down5_high_mv=1.769, drift_high_units=0.002084 |
| vctr_pump | slow_cold | ran | v0=0.2..1, v1=0.2008..0.9988, v2=0.2001..0.9979, v3=0.2207..1.014, v4=0.2017..0.9882, v5=0.2017..0.9882, up0_low_mv=0.7751, down0_low_mv=0.6509, up5_low_mv=0.6421, down5_low_mv=0.592, drift_low_units=0, up0_high_mv=-1.208, down0_high_mv=0.9015, up5_high_mv=0.5014, down5_high_mv=0.8056, drift_high_units=-0 |
| vctr_pump | typical | ran | v0=0.2..1, v1=0.2013..1.001, v2=0.2003..0.9993, v3=0.2352..1.032, v4=0.2035..0.991, v5=0.2035..0.991, up0_low_mv=1.289, down0_low_mv=1.037, up5_low_mv=1.091, down5_low_mv=0.9889, drift_low_units=8.598e-05, up0_high_mv=0.751, down0_high_mv=1.415, up5_high_mv=1.02, down5_high_mv=1.281, drift_high_units=9.235e-05 |
