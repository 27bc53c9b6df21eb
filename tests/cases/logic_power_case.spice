* Logic power case for the measurement tests
.param logic_power_w = 1.5e-6
