# The specification without its reset row, which the switch sizing must refuse.
# Specification of the 12-bit ramp generator on SG13G2 (1.2 V core devices).
# The ramp runs 0.10 to 0.80 V in 4096 counts of a 20 MHz clock, so 1 LSB is 171 uV.
kind = "analog"
kit = "ihp-sg13g2"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "bcs"
cap = "bcs"

# binding rows
[[spec]]
name = "nonlinearity"
figure = "ramp.inl_uv"
max = 171
unit = "uV"
about = "largest residual of a least-squares line over 0.10 to 0.80 V, on the second of two conversions, with the 16-channel load"

[[spec]]
name = "slope"
figure = "ramp.slope_error_pct"
min = -20
max = 20
unit = "%"
about = "best-fit slope against 0.70 V in 204.8 us; the digital gain correction covers this range"

[[spec]]
name = "output_resistance"
figure = "rout.rout_min_gohm"
min = 3
unit = "GOhm"
cell = "ramp12_source"
about = "smallest small-signal output resistance of the regulated-cascode source, its own drain junctions included, at 15 levels from 0.10 to 0.80 V"

[[spec]]
name = "output_resistance_mismatch"
figure = "rout.rout_min_gohm"
min = 3
unit = "GOhm"
cell = "ramp12_source"
samples = 20
about = "the same row under device mismatch, every sample"

[[spec]]
name = "noise"
figure = "noise.ramp_noise_uv"
max = 51
unit = "uV"
about = "rms noise of the ramp at the crossing at full scale, reset and charging noise together"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 20
unit = "uA"
about = "current from the 1.2 V supply, the larger of the reset and charge phases"

# stretch rows
[[spec]]
name = "nonlinearity_stretch"
figure = "ramp.inl_uv"
max = 85
unit = "uV"
stretch = true

[[spec]]
name = "node_resistance"
figure = "node.rnode_min_gohm"
min = 3
unit = "GOhm"
stretch = true
about = "smallest small-signal resistance of the whole ramp node (source, reset switch off, 16-channel load) over 0.10 to 0.80 V"

[[spec]]
name = "area"
figure = "ramp12.area_um2"
max = 40000
unit = "um2"
stretch = true
