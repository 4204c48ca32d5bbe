* T-switch follower with the source switch of its load and the hold switch from the gate of the load to
* its sources, the ramp held at vstart: rst low, asserted at ${rise} s for ${held} s, then low again. The
* tail is mirrored from an ideal current.
vdd vdd 0 ${vdd}
vvss vss 0 0
vramp ramp 0 ${vstart}
vstart vstart 0 ${vstart}
rstart pin vstart 200
vrst rst 0 pwl(0 0 ${rise} 0 ${rise_end} ${vdd} ${fall} ${vdd} ${fall_end} 0)
ibias bias 0 ${tail_current}
xbias bias bias vdd vdd sg13_lv_pmos w=${tail_w}u l=${tail_l}u ng=1
xenable top rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtail common bias top vdd sg13_lv_pmos w=${tail_w}u l=${tail_l}u ng=1
xplus fa ramp common common sg13_lv_pmos w=${pair_w}u l=${pair_l}u ng=1
xminus mid mid common common sg13_lv_pmos w=${pair_w}u l=${pair_l}u ng=1
xdiode fa fa fls vss sg13_lv_nmos w=${load_w}u l=${load_l}u ng=1
xload mid fa fls vss sg13_lv_nmos w=${load_w}u l=${load_l}u ng=1
xsource fls ${source_gate} vss vss sg13_lv_nmos w=${source_w}u l=${source_l}u ng=1
xinverterp rstb rst vdd vdd sg13_lv_pmos w=${inverter_w}u l=${inverter_l}u ng=1
xinvertern rstb rst vss vss sg13_lv_nmos w=${inverter_w}u l=${inverter_l}u ng=1
vhold fa held 0
xhold held rst fls vss sg13_lv_nmos w=${hold_w}u l=${hold_l}u ng=1
xmramp ramp rst mid vss sg13_lv_nmos w=${switch_w}u l=0.13u ng=2
xmstart mid rst pin vss sg13_lv_nmos w=${switch_w}u l=0.13u ng=2
.control
set num_threads=1
op
let fa_v = v(fa) - v(fls)
let leak_a = i(vhold)
let hold_cap_f = abs(@n.xhold.nsg13_lv_nmos[cgd]) + abs(@n.xhold.nsg13_lv_nmos[cjd])
print fa_v leak_a hold_cap_f
let pulled_v = fa_v * ${pulled}
let recovered_v = fa_v * ${recovered}
set pulled_v = "$$&pulled_v"
set recovered_v = "$$&recovered_v"
tran ${step} ${stop} 0 ${step}
let load_vgs = v(fa) - v(fls)
meas tran pulled when load_vgs=$$pulled_v fall=1
meas tran recovered when load_vgs=$$recovered_v rise=1
meas tran inverted when v(rstb)=${half_vdd} fall=1
meas tran fls_held_v find v(fls) at=${fall}
meas tran fls_released_v find v(fls) at=${released}
let pull_s = pulled - ${rise}
let recovery_s = recovered - ${fall}
let inverter_s = inverted - ${rise_middle}
print pull_s recovery_s inverter_s
.endc
.end
