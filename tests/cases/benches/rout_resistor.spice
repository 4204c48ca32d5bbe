* ramp12_source stand-in: out sees one resistor to vss
.subckt ramp12_source vdd vss iref rst out
rtop vdd m1d 180k
rbottom m1d vss 1020k
riref iref vss 10k
rout out vss ${ohm}
.ends
