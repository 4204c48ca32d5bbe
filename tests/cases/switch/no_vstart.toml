# ramp inputs without vstart
kit = "ihp-sg13g2"
limits = "signoff/ramp12.limits.toml"

[ramp]
span_low = 0.10
span_high = 0.80
clock_mhz = 20.0
bits = 12
window_counts = 5632
vstart_resistance = 200.0
reset_us = 2.0
