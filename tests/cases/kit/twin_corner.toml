[[corner]]
name = "warm"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "warm"
process = "ff"
vdd = 1.2
temp = 125
