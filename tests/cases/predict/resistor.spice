* stand-in of ramp12_source for the .noise read-out: 1 GOhm from out to vss and nothing else
.subckt ramp12_source vdd vss iref rst out
r1 out vss 1g
.ends
