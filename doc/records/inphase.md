# Closed-loop start with the halves in phase

Made by `make inphase-record` at commit 7ee9429, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml inphase --corner CORNER --samples 0 --at iload=50e-6 --at skew_each=0 --at skew_first=1e-15`.

Both halves start in the same ring state with VOUT on target and VCTR at the lock point, and half B is slowed by 1 fF on latch node 0 alone. settle_periods counts the ring periods after the first until half B stays within 18 degrees of antiphase, and phase_error_deg is the mean over the last five periods. The run lasts 40 periods of half A.

| Case | phase_error_deg | phase_error_max_deg | settle_periods | periods_run | vout_mean_v | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|
| typical | 1.155 | 2.002 | 5 | 41 | 2.101 | 14 | 1557 | met |
| slow_cold | 1.561 | 2.054 | 7 | 42 | 1.89 | 14 | 1521 | met |
