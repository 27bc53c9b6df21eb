# Start-up and acquisition from reset

Made by `make acquire-record` at commit d0da00d+, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml acquire --corner CORNER --samples 0 --at iload=LOAD` (case CORNER,LOAD).

The supply ramps from 0 in 1 us and reset is released at 2 us. t90_us is the time to 90% of 1.75 VIN, vout_peak the highest VOUT of the run, and vout_low_v the lowest VOUT after t90, which must stay above the collapse detector's trip. The loop figures (lock_time_us, vout_error_pct, ripple_mv) come from the window after the second reversal at single-unit steps, and nan means the run found no lock. t90 must be at most 20 us at slow_cold.

| Case | t90_us | vout_peak | vout_low_v | lock_time_us | vout_error_pct | ripple_mv | phase_error_deg | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold,50e-6 | 2.345 | 1.824 | 1.696 | none | nan | nan | nan | 25 | 2479 | failed: vout_error_pct is nan |
| typical,50e-6 | none | none | none | none | none | none | none | none | none | failed: the run gave no figures, cut off before its end after 15 us |
| fast_hot,20e-6 | none | none | none | none | none | none | none | none | none | failed: not run |
