# a specification without its reset row
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "nonlinearity"
figure = "ramp.inl_uv"
max = 171
unit = "uV"
