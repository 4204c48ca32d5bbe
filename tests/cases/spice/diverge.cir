current source into an exponential sink that cannot converge
i1 0 a 1u
c1 a 0 1p
b1 0 a i = 1e-15*exp(40*v(a))
.control
tran 1n 1u
.endc
.end
