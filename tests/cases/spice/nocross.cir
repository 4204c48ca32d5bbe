measure of a crossing that never happens
v1 a 0 dc 1
r1 a 0 1k
.control
tran 1n 100n
meas tran x when v(a)=5 rise=1
.endc
.end
