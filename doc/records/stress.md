# Thin-oxide device stress

Made by `make stress-record` at commit b03256b, on the extracted doubler_half with the other cells from their schematics. Each case runs `signoff sim benches/records.toml BENCH --corner CORNER --samples 0 --at iload=50e-6 --at stress=1`, which saves every node, and `python3 -m ostinato.stress` reads the run's flattened netlist and rawfile.

stress_worst_v is the largest voltage across any pair of terminals, bulk included, of any sg13_lv device over the run, and stress_over_rating counts the devices above 1.32 V. The start-up runs from a 1 us VIN ramp to 8 us, through the release of reset at 2 us; the loop run is the closed loop of the loop bench.

| Case | stress_worst_v | stress_over_rating | stress_devices | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|
| fast_hot | 1.5 | 474 | 474 | 8 | 2033 | failed: stress_over_rating 474 against <= 0 |
| slow_cold | 1.3 | 0 | 474 | 8 | 1488 | met |

Worst devices, stress_startup at fast_hot:

- xdut.xb.x69 (sg13_lv_pmos) 1.500 V across sb at 1.1131 us
- xdut.xb.x139 (sg13_lv_pmos) 1.500 V across db at 1.1131 us
- xdut.xb.x151 (sg13_lv_pmos) 1.500 V across dg at 1.1131 us
- xdut.xb.x50 (sg13_lv_pmos) 1.500 V across sb at 1.2254 us
- xdut.xb.x119 (sg13_lv_pmos) 1.500 V across db at 1.2254 us
- xdut.xb.x124 (sg13_lv_pmos) 1.500 V across dg at 1.2254 us

Worst devices, stress_startup at slow_cold:

- xdut.xb.x174 (sg13_lv_nmos) 1.300 V across db at 5.4177 us
- xdut.xa.x309 (sg13_lv_nmos) 1.299 V across db at 6.9328 us
- xdut.xa.x137 (sg13_lv_nmos) 1.298 V across db at 5.1710 us
- xdut.xa.x105 (sg13_lv_nmos) 1.297 V across db at 2.7761 us
- xdut.xb.x137 (sg13_lv_nmos) 1.296 V across db at 3.8205 us
- xdut.xa.x174 (sg13_lv_nmos) 1.293 V across db at 5.0976 us

| Case | stress_worst_v | stress_over_rating | stress_devices | simulated_us | CPU (s) | Result |
|---|---|---|---|---|---|---|
| fast_hot | 1.474 | 464 | 474 | 8.91 | 1201 | failed: stress_over_rating 464 against <= 0 |
| slow_cold | 1.27 | 0 | 474 | 9.477 | 953.9 | met |

Worst devices, stress_loop at fast_hot:

- xdut.xa.x309 (sg13_lv_nmos) 1.474 V across db at 6.6131 us
- xdut.xa.x174 (sg13_lv_nmos) 1.463 V across db at 0.5801 us
- xdut.xb.x105 (sg13_lv_nmos) 1.463 V across db at 2.2540 us
- xdut.xb.x137 (sg13_lv_nmos) 1.463 V across db at 2.6493 us
- xdut.xb.x309 (sg13_lv_nmos) 1.462 V across db at 2.5200 us
- xdut.xb.x174 (sg13_lv_nmos) 1.462 V across db at 5.0082 us

Worst devices, stress_loop at slow_cold:

- xdut.xa.x309 (sg13_lv_nmos) 1.270 V across db at 7.4636 us
- xdut.xb.x126 (sg13_lv_nmos) 1.269 V across db at 0.1665 us
- xdut.xb.x105 (sg13_lv_nmos) 1.269 V across db at 2.6539 us
- xdut.xa.x174 (sg13_lv_nmos) 1.268 V across db at 3.2937 us
- xdut.xb.x174 (sg13_lv_nmos) 1.268 V across db at 0.4350 us
- xdut.xb.x137 (sg13_lv_nmos) 1.267 V across db at 1.7118 us

