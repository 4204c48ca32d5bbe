{% import "common.j2" as common %}
{{ bench.name }} supply bench, {{ form }} form, written by {{ command }}
* Mean current from vdd over one whole window and over the reset after it. The load stages have a
* supply of their own, so only the block is counted.
xdut vdd 0 iref vstart rst ramp {{ bench.top }}
{{ common.supplies(bench.iref) }}
{{ common.vstart_source(bench) }}
{{ common.rst_cycles(bench, 1) }}
{{ common.load(bench, bench.patterns["spread"]) }}
.control
set num_threads=1
save v(ramp) i(vdd)
tran {{ bench.step(form) | number }} {{ bench.stop(1, reset=True) | number }} 0 {{ bench.step(form) | number }}
meas tran charging avg i(vdd) from={{ bench.window_start(1) | number }} to={{ bench.window_end(1) | number }}
meas tran resetting avg i(vdd) from={{ bench.window_end(1) | number }} to={{ bench.stop(1, reset=True) | number }}
let phases = vector(2)
let phases[0] = -charging * 1e6
let phases[1] = -resetting * 1e6
let idd = vecmax(phases)
let charge_ua = phases[0]
let reset_ua = phases[1]
echo "idd_ua = $&idd"
echo "idd_charge_ua = $&charge_ua"
echo "idd_reset_ua = $&reset_ua"
.endc
.end
