* ramp12_tswitch: reset T-switch, first-estimate sizes
.subckt ramp12_tswitch ramp mid vstart rst vss
XMA ramp rst mid vss sg13_lv_nmos w=5u l=0.13u ng=2
XMB mid rst vstart vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends
