test cells of the schematic writer at one kit corner
CORNER
.include NETLIST
vdd vdd 0 dc 1.2
vpbias pbias 0 dc 0.7
vbias bias 0 dc 0.45
xtop vdd pbias bias out 0 test_top
.control
op
let supply = -i(vdd)
let vout = v(out)
print supply
print vout
.endc
.end
