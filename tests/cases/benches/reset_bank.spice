* ramp12 stand-in: a bank charged by a current source while rst is low, and one switch to vstart
* The charging current follows rst down to zero over its edges, as (1 - v(rst)/v(vdd)).
.subckt ramp12 vdd vss iref vstart rst ramp
riref iref vss 10k
cbank ramp vss ${farad}
bcharge vss ramp i=${ampere}*(1-v(rst,vss)/v(vdd,vss))
sreset ramp vstart rst vss reset
.model reset sw vt=0.6 vh=0 ron=${on_ohm} roff=1e15
.ends
