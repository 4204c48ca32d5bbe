{{ bench.name }} op bench, {{ form }} form, written by {{ command }}
* Operating point of the regulation amplifier with the output of {{ bench.source }} held at each level.
* The input margin is Vsd of the pair's output device (common source less the gate of M2) less
* 4 Ut + {{ bench.input_need_mv | number }} mV. The headroom is the least Vds - Vdsat of the amplifier
* devices, each stack read at its drain-end unit, which is the one that leaves saturation first.
* The source's own supply current is the larger of the charge phase at every level and the reset
* phase, where rst steers the current into the twin. The margin and headroom are printed once more at
* the end level of a calibrated window.
xdut {{ bench.dut_nets | join(" ") }} {{ bench.source }}
vdd vdd 0 {vdd}
iref iref 0 {{ bench.iref | number }}
vout out 0 dc {{ bench.op_levels(form)[0] | number }}
vrst rst 0 dc 0
* thermal voltage of the corner
bthermal thermal 0 v=8.617333e-5*(temper+273.15)
rthermal thermal 0 1meg
* An extracted netlist renumbers the DUT's devices, so they cannot be probed by name. Each amplifier
* device is copied here instead, at its drawn sizes and with its own series units, and its drain, gate,
* source and bulk follow the DUT's nodes through E sources. The copy's current flows in those sources,
* so the DUT is not loaded.
{% for copy in bench.amplifier_copies %}
{% for line in copy.lines() %}
{{ line }}
{% endfor %}
{% endfor %}
{% macro amplifier_rooms() %}
  let margin = (v(xdut.cs) - v(xdut.g2) - 4 * v(thermal)) * 1e3 - {{ bench.input_need_mv | number }}
  let rooms = vector({{ bench.amplifier_copies | length }})
{% for copy in bench.amplifier_copies %}
  let rooms[{{ loop.index0 }}] = abs({{ copy.probe }}[vds]) - abs({{ copy.probe }}[vdss])
{% endfor %}
  let headroom = vecmin(rooms) * 1e3
{% endmacro %}
.control
set num_threads=1
set supply_ua = 0
foreach level {{ bench.op_levels(form) | join(" ") }}
  alter vout dc = $level
  op
{{ amplifier_rooms() }}
  echo "level_v = $level"
  echo "input_margin_mv = $&margin"
  echo "headroom_mv = $&headroom"
  let idd = -i(vdd) * 1e6
  if idd > $supply_ua
    set supply_ua = "$&idd"
  end
{% if form == "full" %}
{% for copy in bench.amplifier_copies %}
  let room = rooms[{{ loop.index0 }}] * 1e3
  echo "headroom_{{ copy.label }}_mv = $&room"
{% endfor %}
{% endif %}
end
* the highest level at which a calibrated window ends, printed without a limit, because the m1d excursion
* of the ramp bench bounds the regulation there
alter vout dc = {{ bench.end_level | number }}
op
{{ amplifier_rooms() }}
echo "window_end_level_v = {{ bench.end_level | number }}"
echo "input_margin_end_mv = $&margin"
echo "headroom_end_mv = $&headroom"
let high = v(vdd)
alter vrst dc = $&high
op
let idd = -i(vdd) * 1e6
if idd > $supply_ua
  set supply_ua = "$&idd"
end
echo "source_idd_ua = $supply_ua"
.endc
.end
