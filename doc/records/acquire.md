# Start-up and acquisition from reset

Made by `make acquire-record` at commit 38243cb, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml acquire --corner CORNER --samples 0 --at iload=LOAD` (case CORNER,LOAD).

The supply ramps from 0 in 1 us and reset is released at 2 us. t90_us is the time to 90% of 1.75 VIN, vout_peak the highest VOUT of the run, and vout_low_v the lowest VOUT after t90, which must stay above the collapse detector's trip. The loop figures (lock_time_us, vout_error_pct, ripple_mv) come from the window after the second reversal at single-unit steps, and nan means the run found no lock. t90 must be at most 20 us at slow_cold.

| Case | t90_us | vout_peak | vout_low_v | lock_time_us | vout_error_pct | ripple_mv | phase_error_deg | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold,50e-6 | 2.345 | 1.824 | 1.696 | none | nan | nan | nan | 25 | 2479 | failed: vout_error_pct is nan |
| typical,50e-6 | none | none | none | none | none | none | none | none | none | failed: the run gave no figures, cut off before its end after 15 us |
| fast_hot,20e-6 | none | none | none | none | none | none | none | none | none | failed: not run |

The slow_cold run was made at commit 014a472 and the typical run between commits 2de910d and d0da00d. In both the cells, the layout and `benches/acquire.sp` are those of 5e5a80e. The slow_cold run ended after its 250 ring periods (50 decisions) with no lock: VCTR stayed below 10 mV, the ring ran at full speed (12.6 MHz) with the halves in antiphase, every decision issued a pull_down, and VOUT sat at 1.823 V, 3.5% below target (see `doc/notes/integration.md`). The typical run was cut off after 15 us of its 50 decisions, because a whole run takes more than an hour of CPU. Up to then it had not stalled: VOUT was 1.984, 2.112 and 2.110 V and VCTR 0.295, 0.173 and 0.292 V at 5, 10 and 15 us. The fast_hot case at 20 uA was not run.
