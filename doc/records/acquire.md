# Start-up and acquisition from reset

Made by `make acquire-record` at commit b03256b, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml acquire --corner CORNER --samples 0 --at iload=50e-6 --at ramp=RAMP` (case CORNER,RAMP).

The supply ramps from 0 in RAMP and reset is released 1 us after the ramp ends. t90_us is the time to 90% of 1.75 VIN, vout_peak the highest VOUT of the run, and vout_low_v the lowest VOUT after t90, which must stay above the collapse detector's trip. The loop figures (lock_time_us, vout_error_pct, ripple_mv) come from the loop bench's window after the second reversal at single-unit steps, and nan means the run found no lock. t90 must be at most 20 us at slow_cold.

| Case | t90_us | vout_peak | vout_low_v | lock_time_us | vout_error_pct | ripple_mv | phase_error_deg | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold,1e-6 | 2.249 | 1.828 | 1.687 | none | nan | nan | nan | 25 | 4597 | failed: vout_error_pct is nan |
| typical,1e-6 | none | none | none | none | none | none | none | none | none | failed: the run gave no figures |
| fast_hot,1e-6 | none | none | none | none | none | none | none | none | none | failed: the run gave no figures |
| slow_cold,10e-6 | none | none | none | none | none | none | none | none | none | failed: the run gave no figures |
| typical,10e-6 | none | none | none | none | none | none | none | none | none | failed: not run |
| fast_hot,10e-6 | none | none | none | none | none | none | none | none | none | failed: not run |

The runs were stopped after the offset and stress records, so that the clean-clone CI run had the machine to itself: typical and fast_hot with the 1 us ramp and slow_cold with the 10 us ramp were cut short, and the 10 us ramps at typical and fast_hot were not started. Their last progress lines (`acquire: chunk N at T us`, run.log):

| Case | Time (us) | VOUT (V) | VCTR (V) |
|---|---|---|---|
| typical,1e-6 | 15 | 2.0609 | 0.0148 |
| fast_hot,1e-6 | 35 | 2.2999 | 0.7875 |
| slow_cold,10e-6 | 10 | 1.6047 | 0.0002 |

slow_cold with the 1 us ramp ran its whole 25 us: VOUT reached 90% of target at 2.25 us and then sat at 1.816 V (-3.9%) with VCTR at 0.010 V, the rings at full speed, and the loop pulling down. typical was still at full speed at 15 us with VOUT 1.9% low, and fast_hot was regulating at 35 us (VOUT -0.4% of 2.31 V, VCTR 0.788 V at the 1.32 V lock point).

The stall at slow_cold and typical is the power train's own. Run open loop from power-up at full speed, the extracted halves reach only 1.817 V at slow_cold and 2.020 V at typical, because the gate of the upper stage's PMOS switch settles about 1.1 V low and the switch never turns off (`benches/blocks/power_train_from_reset.sp`, "Acquisition from reset stalls at full speed at slow_cold" in `doc/notes/integration.md`).
