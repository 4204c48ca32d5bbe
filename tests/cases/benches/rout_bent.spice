* ramp12_source stand-in whose output conductance changes along the span
* The B source adds bend * (v - 0.45)^2 / 2, so the small-signal conductance at out is
* 1/ohm + bend * (v - 0.45): least resistance at 0.80 V for bend > 0 and at 0.10 V for bend < 0.
.subckt ramp12_source vdd vss iref rst out
rtop vdd m1d 180k
rbottom m1d vss 1020k
riref iref vss 10k
rout out vss ${ohm}
bbend out vss i=${bend}*(v(out,vss)-0.45)*(v(out,vss)-0.45)/2
.ends
