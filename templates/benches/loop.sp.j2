{{ bench.name }} loop bench, {{ form }} form, written by {{ command }}
* Loop gain of the regulation around M2 from two AC runs with a current injected into the inner
* nets: into m1d, where the amplifier's gain to the gate of M2 is read, and into the gate of M2, where
* the gain back to m1d is read. The gate and the amplifier's input are both gates, so each part is
* read without loading the other, and their product is the loop gain. pacro.ramp.measure finds the
* phase margin in loop_LEVEL.raw.
xdut vdd 0 iref 0 out {{ bench.source }}
vdd vdd 0 {vdd}
iref iref 0 {{ bench.iref | number }}
vout out 0 dc {{ bench.op_levels(form)[0] | number }}
iforward 0 xdut.m1d dc 0 ac 0
ibackward 0 xdut.g2 dc 0 ac 0
.control
set num_threads=1
set filetype=binary
{% for level in bench.op_levels(form) %}
alter vout dc = {{ level | number }}
alter iforward acmag = 1
alter ibackward acmag = 0
ac dec {{ bench.loop_points(form) }} {{ bench.loop_start_hz | number }} {{ bench.loop_stop_hz | number }}
set forward = $curplot
alter iforward acmag = 0
alter ibackward acmag = 1
ac dec {{ bench.loop_points(form) }} {{ bench.loop_start_hz | number }} {{ bench.loop_stop_hz | number }}
let loop_gain = -({$forward}.v(xdut.g2) / {$forward}.v(xdut.m1d)) * (v(xdut.m1d) / v(xdut.g2))
write loop_{{ bench.level_tag(level) }}.raw loop_gain
destroy all
{% endfor %}
.endc
.end
