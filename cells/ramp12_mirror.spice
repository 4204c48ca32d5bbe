* ramp12_mirror: M1 and its 4x reference device, first-estimate sizes
* XMD is the dummy on the drain side of M1, with both its strips on m1d. The dummies whose
* every terminal sits on vdd are left out.
.subckt ramp12_mirror vdd iref m1d
XM1 m1d iref vdd vdd sg13_lv_pmos w=4u l=20u ng=1
XMREF iref iref vdd vdd sg13_lv_pmos w=16u l=20u ng=4
XMD m1d vdd m1d vdd sg13_lv_pmos w=4u l=20u ng=1
.ends
