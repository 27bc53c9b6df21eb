* Logic power case without its clock
.param logic_power_w = 1.5e-6
.param logic_power_v = 1.2
