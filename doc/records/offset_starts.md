# Closed loop started off the lock point

Made by `make offset-starts-record` at commit b03256b, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml loop_from_offset --corner CORNER --samples 0 --at iload=50e-6 --at vctr_offset=OFFSET --at settle_decisions=16` (case CORNER,OFFSET), the loop bench started with VCTR OFFSET volts off the table of `benches/lock_points.inc`.

Each case must lock. A run lasts 16 decisions and five more, and its five-decision window opens at the lock, the second reversal at single-unit steps (lock_time_us); a run that has not locked by then has no window and no figures. The reversals, the longest one-way run and the span of VCTR are those of the window after the lock.

| Case | lock_time_us | vout_error_pct | eta_pct | ripple_mv | reversals | longest_run | vctr_span_mv | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| typical,-0.02 | none | nan | nan | nan | nan | nan | nan | 34.02 | 3338 | failed: reversals is nan, vout_error_pct is nan |
| typical,0.02 | none | nan | nan | nan | nan | nan | nan | 37.26 | 3469 | failed: reversals is nan, vout_error_pct is nan |
| slow_cold,-0.02 | none | nan | nan | nan | nan | nan | nan | 34.26 | 3292 | failed: reversals is nan, vout_error_pct is nan |
| slow_cold,0.02 | none | nan | nan | nan | nan | nan | nan | 37.18 | 3060 | failed: reversals is nan, vout_error_pct is nan |
| fast_hot,-0.02 | 21.47 | -0.03008 | 56.4 | 14.62 | 2 | 2 | 2.726 | 33.86 | 3799 | met |
| fast_hot,0.02 | 21.86 | 0.007619 | 56.37 | 14.98 | 2 | 2 | 2.72 | 35.64 | 3784 | met |

The decisions of the four runs that found no lock, read from each run's loop.dat with `ostinato.measure.decisions` (+ is pull_up, - pull_down, the digit the step code):

| Case | Decisions | VCTR, start and end (V) | VOUT at the end (V) |
|---|---|---|---|
| typical,-0.02 | +0+0+0+0+1+1+1+1+2+2+2-1-1-1-2+1+1+1-0-0-0 | 0.5659, 0.5847 | 2.1005 |
| typical,0.02 | +0-0-0-0-0-1-1-1-1-2-2-2+1+1+1+2-1-1-1+0+0 | 0.6059, 0.5870 | 2.1004 |
| slow_cold,-0.02 | +0+0+0+0+1+1+1+1+2+2+2+2+3-2-2+1+1-0-0-0+0 | 0.3755, 0.3954 | 1.8881 |
| slow_cold,0.02 | +0-0-0-0-0-1-1-1-1-2-2-2-2-3+2+2-1-1-1+0+0 | 0.4155, 0.3959 | 1.8920 |

Each came back to its lock point and to single-unit steps within the run, with VOUT within 0.1% of target at its end, but the search overshoots at codes 2 and 3 and hunts down through code 1, so the second reversal at code 0 falls after the 21 decisions that the run lasts, and the run has no window. Both fast_hot cases locked at decision 13 to 14 (21.5 to 21.9 us).
