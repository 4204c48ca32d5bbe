instance of a subcircuit that is not defined
v1 a 0 dc 1
x1 a 0 nosuch
r1 a 0 1k
.control
op
.endc
.end
