# Load step from no load to 80 uA

Made by `make step-record` at commit 0527d0b, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml step --corner CORNER --samples 0`.

The run starts from the settled no-load state and steps the sink to 80 uA in 10 ns at 1 us. fire_us is the time from the step until the collapse detector fires, and fire_vout_v and release_vout_v the VOUT at which it fires and lets go. t_back_us runs from the step until VOUT stays within 3% of 1.75 VIN to the end of the run at 26 us, and it must be at most 20 us. A run with no t_back_us never settled within 3%.

| Case | vout_min | droop_mv | fire_us | fire_vout_v | release_vout_v | vctr_min | vout_peak | t_back_us | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.22 | 670.1 | 1.434 | 1.266 | 1.737 | -0.007966 | 2.025 | 19.15 | 26 | 2795 | met |
| fast_hot | none | none | none | none | none | none | none | none | none | none | failed: the run gave no figures |

The fast_hot case was not run on these cells: its run was stopped to leave the machine to the CI run, so its row above is a failure with no figures. The slow_cold case ran on the cells of 8c35a1f, which 0527d0b leaves unchanged.
