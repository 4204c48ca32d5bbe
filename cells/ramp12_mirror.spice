* ramp12_mirror: M1 and its 4x reference device, first-estimate sizes
.subckt ramp12_mirror vdd iref m1d
XM1 m1d iref vdd vdd sg13_lv_pmos w=4u l=20u ng=1
XMREF iref iref vdd vdd sg13_lv_pmos w=16u l=20u ng=4
.ends
