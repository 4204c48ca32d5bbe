* ramp12 stand-in: one resistor from vdd always, and one more while rst is low
.subckt ramp12 vdd vss iref vstart rst ramp
riref iref vss 10k
rramp ramp vss 1meg
ralways vdd vss ${always_ohm}
sphase vdd phase vdd rst phase
rphase phase vss ${phase_ohm}
.model phase sw vt=0.6 vh=0 ron=1 roff=1e15
.ends
