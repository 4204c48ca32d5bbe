{% import "common.j2" as common %}
{{ bench.name }} reset bench, {{ form }} form, written by {{ command }}
* One whole window, then rst asserted. The ramp is held against the unloaded vstart level at the end
* of the reset time, and the reset current is read in vvstart. rst then stays asserted for another
* {{ ((bench.static_stop - bench.stop(1, reset=True)) * 1e6) | round(2) }} us, and the current in vvstart over its last {{ ((bench.static_stop - bench.static_from) * 1e6) | round(2) }} us is the static
* current that the block draws from vstart or returns to it while held in reset.
xdut vdd 0 iref vstart rst ramp {{ bench.top }}
{{ common.supplies(bench.iref) }}
{{ common.vstart_source(bench) }}
{{ common.rst_cycles(bench, 1) }}
{{ common.load(bench, bench.patterns["spread"]) }}
* The corners of this source put a time point every {{ (bench.reset_s / (bench.reset_ticks() | length - 1) * 1e9) | round(1) }} ns through the reset. With the
* window's largest step the trapezoidal steps would read the discharge's residual low.
vtick tick 0 pwl({% for time in bench.reset_ticks() %} {{ time | number }} {{ loop.index0 % 2 }}m{% endfor %})
rtick tick 0 1meg
.control
set num_threads=1
save v(ramp) v(vstart_source) i(vvstart)
tran {{ bench.step(form) | number }} {{ bench.static_stop | number }} 0 {{ bench.step(form) | number }}
meas tran end_level find v(ramp) at={{ bench.window_end(1) | number }}
meas tran settled find v(ramp) at={{ bench.stop(1, reset=True) | number }}
meas tran unloaded find v(vstart_source) at={{ bench.stop(1, reset=True) | number }}
let reset_current = abs(i(vvstart))
meas tran peak max reset_current from={{ bench.window_end(1) | number }} to={{ bench.stop(1, reset=True) | number }}
meas tran charge integ i(vvstart) from={{ bench.window_end(1) | number }} to={{ bench.stop(1, reset=True) | number }}
meas tran static avg i(vvstart) from={{ bench.static_from | number }} to={{ bench.static_stop | number }}
let settle = abs(settled - unloaded) * 1e6
let static_na = abs(static) * 1e9
let peak_ma = peak * 1e3
let charge_pc = abs(charge) * 1e12
echo "settle_uv = $&settle"
echo "peak_ma = $&peak_ma"
echo "charge_pc = $&charge_pc"
echo "end_level_v = $&end_level"
echo "static_na = $&static_na"
{% if form == "full" %}
{% for time in bench.reset_samples() %}
meas tran sample find v(ramp) at={{ time | number }}
let distance = (sample - unloaded) * 1e6
echo "reset_time_ns = {{ ((time - bench.window_end(1)) * 1e9) | round(1) }}"
echo "distance_uv = $&distance"
{% endfor %}
{% endif %}
.endc
.end
