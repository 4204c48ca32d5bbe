ramp bench stand-in: a ramp of known curvature after each of two resets, and fixed tail nets
CORNER
* rst falls half way down its 10 ns edges, at 1.005 us and 252.005 us, and rises at 476.005 us
vrst rst 0 pwl(0 1.2 1u 1.2 1.01u 0 250u 0 250.01u 1.2 252u 1.2 252.01u 0 476u 0 476.01u 1.2)

* ramp = 0.065 V + gain*3417.96875 V/s*tau + curve*tau^2, with tau the time since rst fell; the second ramp
* is reset 1.5 us after rst rises, so that it holds its end level through the rise
vgain gain 0 dc 1
vcurve curve 0 dc 0
bramp ramp 0 v = time >= 477.5e-6 ? 0.065 : (time >= 252.005e-6 ? 0.065 + v(gain)*3417.96875*(time - 252.005e-6) + v(curve)*(time - 252.005e-6)^2 : (time >= 1.005e-6 ? (time < 250e-6 ? 0.065 + v(gain)*3417.96875*(time - 1.005e-6) + v(curve)*(time - 1.005e-6)^2 : 0.065) : 0.065))

* the drain of M1 inside the block, at 0.98 V, stepping by the kick at 300 us
vkick kick 0 dc 0
xdut 0 kick block
.subckt block vss kick
xsource vss kick source
.ends
.subckt source vss kick
bm1d m1d vss v = 0.98 + v(kick, vss) * u(time - 300e-6)
.ends

* tails of the stand-in stages on fixed drain nets
vload load_vdd 0 dc 1.2
vbiasn biasn 0 dc 0.6
vbiasp biasp 0 dc 0.6

.subckt stage vdd biasn biasp ndrain=0.3 pdrain=0.7
vn ncommon 0 dc {ndrain}
vp pcommon 0 dc {pdrain}
XMn_tail ncommon biasn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMp_tail pcommon biasp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends

STAGES

.control
set num_threads=1
set filetype=binary
SAVE
RUNS
.endc
.end
