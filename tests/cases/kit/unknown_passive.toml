[[corner]]
name = "odd"
process = "tt"
vdd = 1.2
temp = 27
res = "zz"
