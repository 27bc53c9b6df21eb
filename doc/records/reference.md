# Closed loop at the solver's reference setting

Made by `make reference-record` at commit 784a93f, on the extracted doubler_half with the other cells from their schematics. The case runs `signoff sim benches/reference.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2 --at step_override=1e-10`: the loop bench with trtol=1 (XSPICE devices too) and a 0.1 ns maximum step, against the rows' trtol=100 and 0.5 ns.

| Case | lock_time_us | vout_error_pct | eta_pct | ripple_mv | reversals | longest_run | vctr_span_mv | f_ring_mhz | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical,reference | 0.06172 | -0.03999 | 62.62 | 13.77 | 1 | 3 | 2.878 | 2.965 | 8.91 | 3231 | failed: reversals 1 against >= 2 |
