* test input: M2 as two fingers on a shared inner drain, the way an rc extraction writes it
.subckt cascode vdd out m1d g2
X1 m1d__a_0_1t1 g2 out__label4xt0 vdd__label0xt1 sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.75u pre_layout=0
X2 out__label4xt0 g2 m1d__a_0_1t0 vdd__label0xt1
+ sg13_lv_pmos ad=0.095p pd=880n as=95f ps=0.88u w=0.5u l=0.75u pre_layout=0
Rw0 out out__label4xt0 10.2
C1 out vdd 1f
.ends
