{{ bench.name }} rout bench, {{ form }} form, written by {{ command }}
* {{ bench.source }} alone, its output held at each level; Rout is the real part of the output admittance
* at {{ bench.ac_hz | number }} Hz, far below every pole of the loop.
xdut vdd 0 iref 0 out {{ bench.source }}
vdd vdd 0 {vdd}
iref iref 0 {{ bench.iref | number }}
vout out 0 dc {{ bench.levels(form)[0] | number }} ac 1
.control
set num_threads=1
set least = 1e30
foreach level {{ bench.levels(form) | join(" ") }}
  alter vout dc = $level
  op
  let current_ua = i(vout) * 1e6
  let m1_drop_mv = (v(vdd) - v(xdut.m1d)) * 1e3
  echo "level_v = $level"
  echo "current_ua = $&current_ua"
  echo "m1_drop_mv = $&m1_drop_mv"
  ac lin 1 {{ bench.ac_hz | number }} {{ bench.ac_hz | number }}
  let rout = 1 / real(-i(vout)) / 1e9
  echo "rout_gohm = $&rout"
  if rout < $least
    set least = "$&rout"
  end
end
echo "rout_min_gohm = $least"
.endc
.end
