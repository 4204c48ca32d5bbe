lv nmos bias point at one kit corner
CORNER
vd d 0 dc 0.6
vg g 0 dc 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.control
op
let ids = -i(vd)
print ids
.endc
.end
