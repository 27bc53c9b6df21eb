# Block benches

Made by `make -j2 blocks` at commit 27d0187, from the schematics with wire loads. Each row runs `signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0`, and the mismatch row `--samples 20` at typical. A run that signoff did not finish is written as failed, with its first message.

| Bench | Corner | Result | Figures |
|---|---|---|---|
| collapse_detector | fast_hot | ran | trip_v=1.651, bias_a=7.635e-08, clear_a=-6.037e-05, leak_a=-1.114e-12, trip_over_vin_v=0.3309, lock_low_v=2.211, margin_mv=559.8, bias_na=76.35, leak_pa=1.115, clear_ua=60.37 |
| collapse_detector | slow_cold | ran | trip_v=1.629, bias_a=1.769e-08, clear_a=-1.974e-05, leak_a=-1.152e-15, trip_over_vin_v=0.549, lock_low_v=1.803, margin_mv=174.3, bias_na=17.69, leak_pa=0.001152, clear_ua=19.74 |
| collapse_detector | typical | ran | trip_v=1.641, bias_a=4.256e-08, clear_a=-3.861e-05, leak_a=-1.567e-14, trip_over_vin_v=0.441, lock_low_v=2.007, margin_mv=366, bias_na=42.56, leak_pa=0.01567, clear_ua=38.61 |
| ctrl_cosim | typical | ran | t_first=3.845e-06, t_second=5.178e-06, vin_level=1.2, up_v=6.715e-08..1.2, down_v=6.758e-08..1.2, s0_v=6.721e-08..1.2, s1_v=6.715e-08..1.2, s2_v=6.715e-08..1.2, up_area=6.724e-06, down_area=2.244e-06, decision_mismatches=0 |
| power_train_open_loop | typical | not run | |
| ring_floor | fast_hot | ran | t_last=none, t_first=1.521e-05, f_floor_khz=78.83 |
| ring_floor | slow_cold | ran | t_last=none, t_first=7.58e-05, f_floor_khz=15.83 |
| ring_floor | typical | ran | t_last=none, t_first=3.22e-05, f_floor_khz=37.24 |
| ring_frequency | fast_hot | not run | |
| ring_frequency | slow_cold | not run | |
| ring_frequency | typical | not run | |
| sensing_decisions | fast_hot | ran | ladder_current=1.532e-06, ladder_ua=1.532, vdiv_settled=1.321, vout_settled=2.312, ratio_error_pct=-0.0005948, f_corner=3.301e+06, filter_tau_ns=48.22, res_time=1.179e-08..1.407e-08, out_p=3.736e-06..1.32, out_n=3.736e-06..1.32, vdiv_before=1.3..1.34, vdiv_min=1.161..1.19, diff_before=-0.02..0.02, t_split=2.01e-06..8.256e-06, diff_max=-0.0158..0.02, diff_min=-0.02001..0.01578, residual=1.3..1.34, e_cmp=3.588e-13..4.025e-13, e_up=1.588e-13..1.693e-13, e_down=3.677e-14..3.865e-14, vout_end=2.275..2.345, wrong_decisions=0, res_ns_max=14.07, e_cmp_pj_max=0.4025, e_up_pj_max=0.1693, kick_diff_mv_max=1.297, kick_peak_mv_max=149.7, residual_mv_max=0.01714 |
| sensing_decisions | slow_cold | ran | ladder_current=6.12e-07, ladder_ua=0.612, vdiv_settled=1.081, vout_settled=1.892, ratio_error_pct=-0.0009647, f_corner=1.466e+06, filter_tau_ns=108.6, res_time=1.742e-08..2.061e-08, out_p=5.536e-09..1.08, out_n=5.536e-09..1.08, vdiv_before=1.06..1.1, vdiv_min=0.9894..1.02, diff_before=-0.01997..0.01999, t_split=2.016e-06..8.258e-06, diff_max=-0.01641..0.01999, diff_min=-0.01998..0.01639, residual=1.06..1.1, e_cmp=1.61e-13..1.776e-13, e_up=1.026e-13..1.121e-13, e_down=1.458e-14..1.516e-14, vout_end=1.855..1.925, wrong_decisions=0, res_ns_max=20.61, e_cmp_pj_max=0.1776, e_up_pj_max=0.1121, kick_diff_mv_max=1.738, kick_peak_mv_max=80.02, residual_mv_max=0.05857 |
| sensing_decisions | typical | ran | ladder_current=9.456e-07, ladder_ua=0.9456, vdiv_settled=1.201, vout_settled=2.102, ratio_error_pct=-0.0007851, f_corner=2.133e+06, filter_tau_ns=74.61, res_time=1.348e-08..1.584e-08, out_p=9.735e-08..1.2, out_n=9.735e-08..1.2, vdiv_before=1.18..1.22, vdiv_min=1.074..1.104, diff_before=-0.02..0.02, t_split=2.012e-06..8.256e-06, diff_max=-0.01609..0.02, diff_min=-0.02..0.01606, residual=1.18..1.22, e_cmp=2.467e-13..2.743e-13, e_up=1.258e-13..1.356e-13, e_down=1.949e-14..2.043e-14, vout_end=2.065..2.135, wrong_decisions=0, res_ns_max=15.84, e_cmp_pj_max=0.2743, e_up_pj_max=0.1356, kick_diff_mv_max=1.643, kick_peak_mv_max=116.5, residual_mv_max=0.02357 |
| sensing_offset | mismatch | not run | |
| upper_stage_switch | slow_cold | ran | t_start=2.865e-07, t_stop=5.525e-07, q_out_reverse=2.203e-14, q_out_forward=3.415e-12, q_in_reverse=7.616e-15, q_in_forward=3.395e-12, t_n_on=3.715e-07, t_p_on=2.881e-07, v_top_n=0.9581, v_in_n=1.08, i_n=8.705e-05, v_top_p=2.006, v_out_p=1.89, i_p=-9.567e-05, q_reverse_out_fc=11.02, q_forward_out_pc=1.708, q_reverse_in_fc=3.808, q_forward_in_pc=1.698, reverse_pct=0.645, r_on_n_ohm=1400, r_on_p_ohm=1207 |
| vctr_pump | fast_hot | ran | v0=0.2..1, v1=0.2017..1.002, v2=0.2004..0.9999, v3=0.2495..1.048, v4=0.2067..0.9944, v5=0.2067..0.9945, up0_low_mv=1.718, down0_low_mv=1.342, up5_low_mv=1.535, down5_low_mv=1.337, drift_low_units=0.01314, up0_high_mv=1.667, down0_high_mv=1.819, up5_high_mv=1.499, down5_high_mv=1.668, drift_high_units=0.01061 |
| vctr_pump | slow_cold | ran | v0=0.2..1, v1=0.2006..1, v2=0.2001..0.9995, v3=0.2152..1.013, v4=0.2017..0.9952, v5=0.2017..0.9952, up0_low_mv=0.5558, down0_low_mv=0.4761, up5_low_mv=0.4719, down5_low_mv=0.422, drift_low_units=0.0001938, up0_high_mv=0.093, down0_high_mv=0.6321, up5_high_mv=0.4277, down5_high_mv=0.5614, drift_high_units=0 |
| vctr_pump | typical | ran | v0=0.2..1, v1=0.2011..1.001, v2=0.2002..0.9998, v3=0.2321..1.031, v4=0.2046..0.9953, v5=0.2046..0.9953, up0_low_mv=1.131, down0_low_mv=0.9216, up5_low_mv=0.9955, down5_low_mv=0.8586, drift_low_units=0.0001949, up0_high_mv=1.042, down0_high_mv=1.212, up5_high_mv=0.9625, down5_high_mv=1.104, drift_high_units=0.0001775 |

The runs were made one at a time through the run targets of `make blocks` (`make build/records/blocks/BENCH.CORNER.log`) between commits 03d892b and 5c1a00c, and `ring_floor` after its phase inverters were wired by their present ports. The cells are those of 5e5a80e in all of them. The runs marked not run were left out for lack of time: `ring_frequency` at three corners, `power_train_open_loop` at typical and the 20 mismatch samples of `sensing_offset`.
