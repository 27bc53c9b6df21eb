# Closed loop started off the lock point

Made by `make offset-starts-record` at commit 33aa39b, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml loop_from_offset --corner CORNER --samples 0 --at iload=50e-6 --at vctr_offset=OFFSET --at settle_decisions=16` (case CORNER,OFFSET), the loop bench started with VCTR OFFSET volts off the table of `benches/lock_points.inc`.

Each case must lock. A run lasts 16 decisions and five more, and its five-decision window opens at the lock, the second reversal at single-unit steps (lock_time_us); a run that has not locked by then has no window and no figures. The reversals, the longest one-way run and the span of VCTR are those of the window after the lock.

| Case | lock_time_us | vout_error_pct | eta_pct | ripple_mv | reversals | longest_run | vctr_span_mv | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| typical,-0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/typical.-0.02.log) |
| typical,0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/typical.0.02.log) |
| slow_cold,-0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/slow_cold.-0.02.log) |
| slow_cold,0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/slow_cold.0.02.log) |
| fast_hot,-0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/fast_hot.-0.02.log) |
| fast_hot,0.02 | none | none | none | none | none | none | none | none | none | failed: no run folder (see build/records/offset/fast_hot.0.02.log) |
