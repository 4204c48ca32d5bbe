[[corner]]
name = "warm"
process = "tt"
vdd = 1.2
