{% import "common.j2" as common %}
{% set window = bench.window %}
{{ bench.name }} ramp bench, {{ form }} form, written by {{ command }}
* A gain calibration, then the conversion that is read, once for each load pattern. In the calibration
* every stand-in sees the test input, and its window ends at the count where the ramp passes the test
* input plus three sigma of the active pair's offset ({{ bench.latest_level | number }} V), the latest crossing that a channel can
* have. The conversion after it ends its window at the count that pacro.ramp.window computes from that
* one, and a reset follows. A first run with a whole calibration window finds the latest count.
* pacro.ramp.measure reads the second ramp of each pattern from ramp_PATTERN.raw.
.param count_period={{ bench.count_period | number }} reset_time={{ bench.reset_s | number }} rst_edge={{ bench.edge | number }}
.param calibration_origin={{ bench.window_start(1) | number }}
.param calibration_counts={{ window.cap }} end_counts={{ window.cap }}
.param calibration_end={calibration_origin + calibration_counts * count_period}
.param read_fall={calibration_end + reset_time}
.param read_origin={read_fall + rst_edge}
.param read_end={read_origin + end_counts * count_period}
.param pattern_step={calibration_end + reset_time / 2}
.param test_input={{ bench.inputs.test_input | number }}
{% for stage in range(1, bench.inputs.channels + 1) %}
.param pattern{{ stage }}={{ bench.inputs.test_input | number }}
{% endfor %}
xdut vdd 0 iref vstart rst ramp {{ bench.top }}
{{ common.supplies(bench.iref) }}
{{ common.vstart_source(bench) }}
* rst asserted, the calibration, a reset, the conversion that is read and the reset after it
vrst rst 0 pwl(0 {vdd} {calibration_origin - rst_edge} {vdd} {calibration_origin} 0 {calibration_end} 0 {calibration_end + rst_edge} {vdd} {read_fall} {vdd} {read_origin} 0 {read_end} 0 {read_end + rst_edge} {vdd})
{{ common.stages(bench) }}
* every stand-in at the test input for the calibration, then at its level of the pattern
{% for stage in range(1, bench.inputs.channels + 1) %}
vlevel{{ stage }} level{{ stage }} 0 pwl(0 {test_input} {pattern_step} {test_input} {pattern_step + rst_edge} {pattern{{ stage }}})
{% endfor %}
* tighter current and charge tolerances with Gear integration, with which every corner and pattern ran
.option abstol=1e-14 chgtol=1e-16 method=gear
.control
set num_threads=1
set filetype=binary
set numdgt=12
save v(ramp)
tran {{ bench.step(form) | number }} {{ bench.probe_stop | number }} 0 {{ bench.step(form) | number }}
meas tran crossed when v(ramp)={{ bench.latest_level | number }} rise=1 from={{ bench.window_start(1) | number }} to={{ bench.probe_stop | number }}
{% for line in bench.window_lines %}
{{ line }}
{% endfor %}
echo "latest_count = $&latest"
echo "end_count = $&window_end"
set calibration = "$&latest"
set ended = "$&window_end"
let stop = {{ bench.window_start(1) | number }} + (latest + window_end) * {{ bench.count_period | number }} + 2 * {{ bench.reset_s | number }} + 2 * {{ bench.edge | number }}
set stop = "$&stop"
destroy all
alterparam calibration_counts = $calibration
alterparam end_counts = $ended
{% for name in bench.pattern_names %}
{% for level in bench.patterns[name] %}
alterparam pattern{{ loop.index }} = {{ level | number }}
{% endfor %}
reset
{% for line in bench.ramp_saves %}
{{ line }}
{% endfor %}
tran {{ bench.step(form) | number }} $stop 0 {{ bench.step(form) | number }}
write ramp_{{ name }}.raw
destroy all
{% endfor %}
.endc
.end
