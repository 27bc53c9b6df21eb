* Logic power case for the measurement tests
.param logic_power_w = 1.5e-6
.param logic_power_hz = 3.75e6
.param logic_power_v = 1.2
