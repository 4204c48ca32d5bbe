* ramp12 stand-in: the ramp node sees one resistor to vss
.subckt ramp12 vdd vss iref vstart rst ramp
riref iref vss 10k
rnode ramp vss ${ohm}
.ends
