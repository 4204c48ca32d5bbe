antenna diodes reverse biased at one kit corner
CORNER
vn n 0 dc 1.2
vp p 0 dc -1.2
xdn 0 n dantenna l=0.48u w=0.48u
xdp p 0 dpantenna l=0.48u w=0.48u
.control
op
let idn = -i(vn)
let idp = i(vp)
print idn idp
.endc
.end
