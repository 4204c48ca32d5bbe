{% import "common.j2" as common %}
{{ bench.name }} whole bench, {{ form }} form, written by {{ command }}
* Two conversions of a whole window with a reset before each, once for each load pattern. The second
* ramp follows a whole window, as after a calibration that was cut short, and pacro.ramp.measure reads
* it from whole_PATTERN.raw. In operation such a conversion is discarded.
xdut vdd 0 iref vstart rst ramp {{ bench.top }}
{{ common.supplies(bench.iref) }}
{{ common.vstart_source(bench) }}
{{ common.rst_cycles(bench, 2) }}
{{ common.load(bench, bench.patterns[bench.pattern_names[0]]) }}
* Tighter current and charge tolerances, without Gear integration. With Gear the step size collapses on
* the follower's gate node (fa) at ff_cold where rst rises after the first whole window and the source
* switch cuts the follower's load.
.option abstol=1e-14 chgtol=1e-16
.control
set num_threads=1
set filetype=binary
{% for line in bench.whole_saves %}
{{ line }}
{% endfor %}
{% for name in bench.pattern_names %}
{% for level in bench.patterns[name] %}
alter vlevel{{ loop.index }} dc = {{ level | number }}
{% endfor %}
tran {{ bench.step(form) | number }} {{ bench.stop(2) | number }} 0 {{ bench.step(form) | number }}
write whole_{{ name }}.raw
destroy all
{% endfor %}
.endc
.end
