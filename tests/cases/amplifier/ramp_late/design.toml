# ramp10 at a 25 MHz clock with vstart 20 mV under the span, so the loop has 1.5 us to recover.
kit = "ihp-sg13g2"
limits = "designs/ramp10/ramp10.limits.toml"

[ramp]
span_low = 0.15            # V
span_high = 0.70           # V
clock_mhz = 25.0
bits = 10
window_counts = 1536
vstart = 0.13             # V
vstart_resistance = 200.0  # Ohm, largest source resistance of vstart
reset_us = 1.0

[noise]
target_uv = 120.0          # design target of the crossing noise, rms
charging_uv = 100.0        # white noise of M1 and its reference with kT/C, rms
calibration_interval_s = 1.0

[load]
channels = 8
test_input = 0.68          # V, input of the gain calibration near full scale
tail_current_ua = 0.5      # each pair of a stand-in stage

[margins]
amp_input_mv = 50.0        # above 4 Ut, Vgs of the amplifier input less Vsg of M2
amp_headroom_mv = 50.0     # Vds less Vdsat of every amplifier device
phase_margin_deg = 60.0
vstart_mv = 5.0            # settling room between vstart and three sigma of load offset
rout_share_uv = 120.0      # nonlinearity shares of the budget
load_share_uv = 80.0
leakage_share_uv = 120.0
recovery_share_uv = 90.0
window_end_mv = 10.0

[source]
m1_drop = 0.20             # V across M1 at tt, set by the replica
m2_width = 1.0             # um, small so that the ramp's drain junction leaks little
m2_fingers = 2             # even, so that the ramp is the shared inner drain
mirror_ratio = 4           # reference device against M1, in current and width
