# Load steps from 20 to 80 uA and back

Made by `make load-steps-record` at commit 5c1a00c, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml load_steps --corner CORNER --samples 0`.

The run starts locked at 20 uA, steps the sink to 80 uA at 1 us and back to 20 uA at 21 us, each in 10 ns, and ends at 41 us. up_back_us and down_back_us run from each step until VOUT stays within 3% of 1.75 VIN to the next step or the end, and -1 means it never settled there. Each must be at most 20 us, the recovery allowed after a collapse.

| Case | vout_min | droop_mv | up_back_us | vout_max | rise_mv | down_back_us | detector_fired | vctr_min | vctr_max | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.604 | 496.4 | 14.53 | 2.3 | 199.9 | -1 | 1 | 0.07743 | 0.7009 | 41 | 1799 | failed: down_back_us -1 against >= 0 |

The run was made at commit 494a97c, whose cells and layout are those of 5e5a80e, with `benches/load_steps.sp` as in the commit above. The step up pulled VOUT to 1.604 V, below the collapse detector's typical trip (1.641 V), so the detector fired and the logic restarted its search, and VOUT was back within 3% 14.5 us after the step. After the step down VOUT rose to 2.300 V, 9.5% above target, and it was still outside 3% when the run ended 20 us later, so the step down misses the 20 us used here.
