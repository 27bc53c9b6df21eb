# Closed loop started off the lock point

Made by `make offset-starts-record` at commit 18bfc20, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml loop_from_offset --corner CORNER --samples 0 --at iload=50e-6 --at vctr_offset=OFFSET --at settle_decisions=28` (case CORNER,OFFSET), the loop bench started with VCTR OFFSET volts off the table of `benches/lock_points.inc`.

Each case must lock. A run lasts 28 decisions and five more, and its five-decision window opens at the lock, the second reversal at single-unit steps (lock_time_us); a run that has not locked by then has no window and no figures. The reversals, the longest one-way run and the span of VCTR are those of the window after the lock.

| Case | lock_time_us | vout_error_pct | eta_pct | ripple_mv | reversals | longest_run | vctr_span_mv | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| typical,-0.02 | 35.33 | -0.01417 | 62.76 | 11.13 | 3 | 2 | 1.854 | 54.27 | 2357 | met |
| typical,0.02 | 34.45 | -0.002852 | 62.79 | 12.79 | 3 | 2 | 2.025 | 56.7 | 2394 | met |
| slow_cold,-0.02 | 33.22 | 0.003784 | 66.66 | 6.84 | 2 | 2 | 1.127 | 53.95 | 2223 | met |
| slow_cold,0.02 | 34.88 | 0.01497 | 66.66 | 8.03 | 2 | 2 | 1.223 | 57.59 | 2288 | met |
| fast_hot,-0.02 | 21.47 | -0.03008 | 56.4 | 14.62 | 2 | 2 | 2.726 | 53.46 | 3120 | met |
| fast_hot,0.02 | 21.86 | 0.007619 | 56.37 | 14.98 | 2 | 2 | 2.72 | 55.24 | 3179 | met |

Every start locked. The typical and slow_cold runs were made at commit b59590f and the fast_hot runs at 18bfc20, which changes only documents. The typical and slow_cold starts locked 33.2 to 35.3 us after the start, with VOUT within 0.015% of target: the search overshoots at codes 2 and 3 and hunts back through code 1, so the lock comes later than the 20 us allowed after a collapse, although VOUT is within 3% long before it. The fast_hot starts locked at 21.5 and 21.9 us, as they did with 16 decisions before the window.
