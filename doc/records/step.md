# Load step from no load to 80 uA

Made by `make step-record` at commit 014a472, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml step --corner CORNER --samples 0`.

The run starts from the settled no-load state and steps the sink to 80 uA in 10 ns at 1 us. fire_us is the time from the step until the collapse detector fires, and fire_vout_v and release_vout_v the VOUT at which it fires and lets go. t_back_us runs from the step until VOUT stays within 3% of 1.75 VIN to the end of the run at 26 us, and it must be at most 20 us. A run with no t_back_us never settled within 3%.

| Case | vout_min | droop_mv | fire_us | fire_vout_v | release_vout_v | vctr_min | vout_peak | t_back_us | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.221 | 669.2 | 1.434 | 1.265 | 1.74 | -0.006843 | 2.034 | 20.01 | 26 | 1823 | failed: t_back_us 20.01 against <= 20 |
| fast_hot | 1.506 | 803.4 | 1.535 | 1.526 | 1.783 | 0.05233 | 2.546 | 10.99 | 17.02 | 1344 | failed: stopped with 'timestep too small' at 17.02 us |

The two runs were started at commit 5e5a80e, and the table was written at the commit above. The cells, the layout and `benches/step.sp` are the same in both. The slow_cold case misses the 20 us limit by 0.01 us, because VOUT overshoots to 2.034 V (7.6% above its 1.89 V target) after the detector lets go and comes back within 3% only at 21.01 us. The fast_hot case was within 3% from 11.99 us until the transient stopped, so its recovery time covers only the 17 us that it ran.
