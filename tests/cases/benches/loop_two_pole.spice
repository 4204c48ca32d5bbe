* ramp12_source stand-in: a two-pole loop through m1d and g2
* g2 is driven by -gm_forward v(m1d) into r2 || c2, and m1d by +gm_backward v(g2) into r1 || c1, so the
* loop gain is gm_forward r2 gm_backward r1 / ((1 + s r1 c1)(1 + s r2 c2)). gm_forward moves from
* ${forward_low} S at out = 0.10 V to ${forward_high} S at out = 0.80 V.
.subckt ramp12_source vdd vss iref rst out
riref iref vss 10k
rout out vss 1meg
bforward g2 vss i=(${forward_low}+(${forward_high}-${forward_low})*(v(out,vss)-0.1)/0.7)*v(m1d,vss)
r2 g2 vss ${r2}
c2 g2 vss ${c2}
gbackward vss m1d g2 vss ${backward}
r1 m1d vss ${r1}
c1 m1d vss ${c1}
.ends
