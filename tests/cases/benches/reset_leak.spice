* ramp12 stand-in: the bank, its charging current and switch of reset_bank.spice, and a leak from the
* ramp to vss that vstart feeds while rst is asserted
.subckt ramp12 vdd vss iref vstart rst ramp
riref iref vss 10k
cbank ramp vss ${farad}
bcharge vss ramp i=${ampere}*(1-v(rst,vss)/v(vdd,vss))
sreset ramp vstart rst vss reset
.model reset sw vt=0.6 vh=0 ron=${on_ohm} roff=1e15
rleak ramp vss ${leak_ohm}
.ends
