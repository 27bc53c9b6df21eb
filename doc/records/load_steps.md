# Load steps from 20 to 80 uA and back

Made by `make load-steps-record` at commit c2f8e58, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml load_steps --corner CORNER --samples 0`.

The run starts locked at 20 uA, steps the sink to 80 uA at 1 us and back to 20 uA at 21 us, each in 10 ns, and ends at 41 us. up_back_us and down_back_us run from each step until VOUT stays within 3% of 1.75 VIN to the next step or the end, and -1 means it never settled there. Each must be at most 20 us, the recovery allowed after a collapse.

| Case | vout_min | droop_mv | up_back_us | vout_max | rise_mv | down_back_us | detector_fired | vctr_min | vctr_max | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.565 | 534.8 | 11.18 | 2.309 | 208.9 | -1 | 1 | 0.005928 | 0.7008 | 41 | 2663 | failed: down_back_us -1 against >= 0 |
| slow_cold | 1.456 | 434.1 | 12.01 | 2.074 | 184.2 | -1 | 1 | -0.002306 | 0.5114 | 41 | 2285 | failed: down_back_us -1 against >= 0 |
| fast_hot | 1.615 | 695.2 | 15.59 | 2.535 | 225.3 | -1 | 1 | 0.1274 | 0.898 | 41 | 2895 | failed: down_back_us -1 against >= 0 |

The runs were made on the 10 pF hold of commit 33aa39b and the re-arming step rule, with the lock-point table before the fast_hot 1.08 V point was searched again (that point is not used here). Every step up pulled VOUT below the collapse detector's trip, the detector fired and the logic restarted its search, and VOUT was back within 3% in 11.2 to 15.6 us, so the step up meets the 20 us allowed after a collapse. After the step down VOUT rose 184 to 225 mV, 8 to 10% above target, and it was still outside 3% when each run ended 20 us later. VCTR had to climb from near 0 V to the 20 uA lock point at one to a few units a decision, as the model predicts for the release (37 to 46 us in `doc/model/results.md`), so the step down misses its 20 us at every corner.
