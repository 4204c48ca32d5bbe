* ramp12 stand-in: a bank charged by a current source while rst is low, one switch to vstart, and the drain
* of M1 in a source cell, which moves by the kick while rst is asserted
.subckt ramp12 vdd vss iref vstart rst ramp
riref iref vss 10k
cbank ramp vss ${farad}
bcharge vss ramp i=${ampere}*(1-v(rst,vss)/v(vdd,vss))
sreset ramp vstart rst vss reset
.model reset sw vt=0.6 vh=0 ron=${on_ohm} roff=1e15
xsource vdd vss rst source_stand_in
.ends

.subckt source_stand_in vdd vss rst
bm1d m1d vss v = ${m1d} + ${kick} * v(rst, vss) / v(vdd, vss)
.ends
