{{ bench.name }} op bench, {{ form }} form, written by {{ command }}
* Operating point of the regulation amplifier with the output of {{ bench.source }} held at each level.
* The input margin is Vsd of the pair's output device (common source less the gate of M2) less
* 4 Ut + {{ bench.input_need_mv | number }} mV. The headroom is the least Vds - Vdsat of the amplifier
* devices, each stack read at its drain-end unit, which is the one that leaves saturation first.
xdut vdd 0 iref 0 out {{ bench.source }}
vdd vdd 0 {vdd}
iref iref 0 {{ bench.iref | number }}
vout out 0 dc {{ bench.op_levels(form)[0] | number }}
* thermal voltage of the corner
bthermal thermal 0 v=8.617333e-5*(temper+273.15)
rthermal thermal 0 1meg
.control
set num_threads=1
foreach level {{ bench.op_levels(form) | join(" ") }}
  alter vout dc = $level
  op
  let margin = (v(xdut.cs) - v(xdut.g2) - 4 * v(thermal)) * 1e3 - {{ bench.input_need_mv | number }}
  let rooms = vector({{ bench.amplifier_probes | length }})
{% for label, probe in bench.amplifier_probes %}
  let rooms[{{ loop.index0 }}] = abs({{ probe }}[vds]) - abs({{ probe }}[vdss])
{% endfor %}
  let headroom = vecmin(rooms) * 1e3
  echo "level_v = $level"
  echo "input_margin_mv = $&margin"
  echo "headroom_mv = $&headroom"
{% if form == "full" %}
{% for label, probe in bench.amplifier_probes %}
  let room = rooms[{{ loop.index0 }}] * 1e3
  echo "headroom_{{ label }}_mv = $&room"
{% endfor %}
{% endif %}
end
.endc
.end
