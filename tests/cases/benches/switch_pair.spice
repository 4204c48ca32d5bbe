* ramp12_tswitch stand-in: two switches in series, closed while rst is high
* They are B sources because the S element of ngspice-45 shows its off resistance in an AC analysis
* even when its operating point has it on.
.subckt ramp12_tswitch ramp mid vstart rst vss
bramp ramp mid i=v(ramp,mid)*(u(v(rst,vss)-0.6)/${on_ohm}+u(0.6-v(rst,vss))/${off_ohm})
bstart mid vstart i=v(mid,vstart)*(u(v(rst,vss)-0.6)/${on_ohm}+u(0.6-v(rst,vss))/${off_ohm})
.ends
