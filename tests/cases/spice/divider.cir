resistor divider with an rc step
* 1.2 V over 3k and 1k gives 0.3 V at mid, and 1k into 1n gives out a tau of 1 us
v1 in 0 dc 1.2
r1 in mid 3k
r2 mid 0 1k
vstep drive 0 pulse(0 1 0 1p 1p 1 2)
r3 drive out 1k
c1 out 0 1n
.control
op
let vmid = v(mid)
print vmid
tran 10n 5u
write divider.raw
meas tran vout_tau find v(out) at=1u
.endc
.end
