# Closed-loop start with the halves in phase

Made by `make inphase-record` at commit 6d34b04, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml inphase --corner CORNER --samples 0 --at iload=50e-6`.

Both halves start in the same ring state with VOUT on target and VCTR at the lock point. settle_periods counts the ring periods after the first until half B stays within 18 degrees of antiphase, and phase_error_deg is the mean over the last five periods. The run lasts 40 periods of half A.

| Case | phase_error_deg | phase_error_max_deg | settle_periods | periods_run | vout_mean_v | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|
| typical | 0.02395 | 0.08731 | 4 | 41 | 2.1 | 14 | 546.8 | met |
| slow_cold | 0.0216 | 0.03311 | 5 | 41 | 1.89 | 14 | 446 | met |

The typical run was made between commits eb17306 and 8fe4fd1 and the slow_cold run at 6d34b04. In all of them the cells, the layout and `benches/inphase.sp` are those of 5e5a80e, and the table was written at the commit above.
