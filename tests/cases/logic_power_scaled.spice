* Logic power case taken at another clock and supply
.param logic_power_w = 1.5e-6
.param logic_power_hz = 7.5e6
.param logic_power_v = 0.6
