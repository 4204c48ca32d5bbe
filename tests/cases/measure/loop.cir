loop bench stand-in: T(f) = A0/((1 + j f/p1)(1 + j f/p2)) from two buffered RC poles
* p1 = 1/(2 pi 1k 159.1549431n), close to 1 kHz. A0 (the buffer's gain) and p2 are set in each run.
vin in 0 dc 0 ac 1
r1 in first 1k
c1 first 0 159.1549431n
ebuffer buffered 0 first 0 1
r2 buffered second 1k
c2 second 0 1n

.control
set num_threads=1
set filetype=binary
* loop_gain is a ratio, so ngspice writes it untyped under its own name, as in the loop bench
alter ebuffer gain = GAIN_100
alter c2 = C2_100
ac dec 20 1 1e9
let loop_gain = v(second) / v(in)
write loop_100mv.raw loop_gain
destroy all
alter ebuffer gain = GAIN_800
alter c2 = C2_800
ac dec 20 1 1e9
let loop_gain = v(second) / v(in)
write loop_800mv.raw loop_gain
destroy all
.endc
.end
