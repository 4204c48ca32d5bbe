rc step with a set number of time points
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
tran STEP 1u
let points = length(time)
print points
.endc
.end
