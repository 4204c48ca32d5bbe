{{ bench.name }} switch bench, {{ form }} form, written by {{ command }}
* The T-switch alone, in xon and xoff. xon has rst asserted and both ends at vstart, and Ron is taken
* between ramp and vstart. xoff has rst low and its middle node held at the ramp level, as the follower
* holds it during the ramp, and the off resistance is that of its ramp side. Both are the real part of
* an admittance at {{ bench.ac_hz | number }} Hz.
xon ramp_on mid_on vstart_on vdd 0 {{ bench.switch }}
xoff ramp_off mid_off vstart_off 0 0 {{ bench.switch }}
vdd vdd 0 {vdd}
vstart_on vstart_on 0 dc {{ bench.vstart | number }}
vramp_on ramp_on 0 dc {{ bench.vstart | number }} ac 1
vstart_off vstart_off 0 dc {{ bench.vstart | number }}
vramp_off ramp_off 0 dc {{ bench.levels(form)[0] | number }} ac 1
vmid_off mid_off 0 dc {{ bench.levels(form)[0] | number }}
* The follower of {{ bench.top }} is copied here from its cell description, because the extracted switch
* holds none. One copy drives xtr: rst is asserted for the reset time and falls, and an ideal ramp
* leaves vstart at the design slope once rst is low. The other holds xdc at each level with rst low,
* which gives the follower's DC error. The error v(ramp) - v(mid) of xtr as the ramp passes each level
* is compared with that DC error. Both tails are biased from a copy of the whole reference at iref.
* It holds about 70% of the gate area on iref, so the kick that a tail gives its gate as rst falls
* settles much as in the block. One column alone read four times the difference at 0.10 V at ff_hot.
xtr ramp_tr mid_tr vstart_tr rst_tr 0 {{ bench.switch }}
xfollower_tr ramp_tr mid_tr rst_tr bias vdd 0 {{ bench.follower_name }}
vramp_tr ramp_tr 0 pwl(0 {{ bench.vstart | number }} {{ bench.follow_start | number }} {{ bench.vstart | number }} {{ bench.follow_stop | number }} {{ bench.follow_stop_level | number }})
vrst_tr rst_tr 0 pwl(0 {vdd} {{ bench.reset_s | number }} {vdd} {{ bench.follow_start | number }} 0)
rvstart_tr vstart_tr vstart_source_tr {{ bench.vstart_ohm | number }}
vvstart_tr vstart_source_tr 0 {{ bench.vstart | number }}
xdc ramp_dc mid_dc vstart_dc 0 0 {{ bench.switch }}
xfollower_dc ramp_dc mid_dc 0 bias vdd 0 {{ bench.follower_name }}
vramp_dc ramp_dc 0 dc {{ bench.levels(form)[0] | number }}
rvstart_dc vstart_dc vstart_source_dc {{ bench.vstart_ohm | number }}
vvstart_dc vstart_source_dc 0 {{ bench.vstart | number }}
ibias bias 0 {{ bench.iref | number }}
{% for line in bench.bias_lines %}
{{ line }}
{% endfor %}
.subckt {{ bench.follower_name }} ramp mid rst iref vdd vss
{% for line in bench.follower_lines %}
{{ line }}
{% endfor %}
.ends
.control
set num_threads=1
op
ac lin 1 {{ bench.ac_hz | number }} {{ bench.ac_hz | number }}
let ron = 1 / real(-i(vramp_on)) / 1e3
echo "ron_kohm = $&ron"
set least = 1e30
foreach level {{ bench.levels(form) | join(" ") }}
  alter vramp_off dc = $level
  alter vmid_off dc = $level
  op
  ac lin 1 {{ bench.ac_hz | number }} {{ bench.ac_hz | number }}
  let roff = 1 / real(-i(vramp_off)) / 1e9
  echo "level_v = $level"
  echo "roff_level_gohm = $&roff"
  if roff < $least
    set least = "$&roff"
  end
end
echo "roff_gohm = $least"
* the follower's DC error with rst low, kept for the comparison
{% for level in bench.levels(form) %}
alter vramp_dc dc = {{ level | number }}
op
let error = v(ramp_dc) - v(mid_dc)
set dc_error_{{ loop.index }} = "$&error"
{% endfor %}
tran {{ bench.step(form) | number }} {{ bench.follow_stop | number }} 0 {{ bench.step(form) | number }}
let follow_error = v(ramp_tr) - v(mid_tr)
set largest = -1
{% for level in bench.levels(form) %}
echo "follow_level_v = {{ level | number }}"
meas tran follow_error_v find follow_error at={{ bench.follow_time(level) | number }}
let shift = abs(follow_error_v - ($dc_error_{{ loop.index }})) * 1e6
echo "follow_dc_error_v = $dc_error_{{ loop.index }}"
if shift > $largest
  set largest = "$&shift"
  set largest_level = {{ level | number }}
end
{% endfor %}
echo "follow_shift_uv = $largest"
echo "follow_shift_level_v = $largest_level"
.endc
.end
