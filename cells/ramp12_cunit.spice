* ramp12_cunit: one cap_cmim unit of the ramp bank, first-estimate size
.subckt ramp12_cunit ramp vss
XC1 ramp vss cap_cmim w=74.5u l=74.5u
.ends
