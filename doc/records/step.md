# Load step from no load to 80 uA

Made by `make step-record` at commit 3db94c9+, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml step --corner CORNER --samples 0`.

The run starts from the settled no-load state and steps the sink to 80 uA in 10 ns at 1 us. fire_us is the time from the step until the collapse detector fires, and fire_vout_v and release_vout_v the VOUT at which it fires and lets go. t_back_us runs from the step until VOUT stays within 3% of 1.75 VIN to the end of the run at 26 us, and it must be at most 20 us. A run with no t_back_us never settled within 3%.

| Case | vout_min | droop_mv | fire_us | fire_vout_v | release_vout_v | vctr_min | vout_peak | t_back_us | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.167 | 723 | 1.468 | 1.212 | 1.744 | -0.002733 | 2.025 | 11.7 | 26 | 1717 | met |
| fast_hot | 1.533 | 776.6 | 1.498 | 1.559 | 1.797 | 0.008052 | 2.547 | 9.038 | 26 | 2287 | met |

The runs were made on the 10 pF hold of commit 33aa39b with the re-arming step rule. The step fired the collapse detector at both corners, and VOUT came back within 3% in 11.7 us at slow_cold (19.15 us on the 2 pF hold) and 9.0 us at fast_hot. At fast_hot VOUT overshot to 2.547 V, 10% above target, before it settled.
