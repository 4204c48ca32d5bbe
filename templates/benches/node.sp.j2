{% import "common.j2" as common %}
{{ bench.name }} node bench, {{ form }} form, written by {{ command }}
* The whole ramp node with rst low: the source with its steering twin, the reset switch with its
* follower, the bank and the 16 load stages (spread pattern). The ramp is held at each level, and the
* node resistance is the real part of its admittance at {{ bench.ac_hz | number }} Hz.
xdut vdd 0 iref vstart 0 ramp {{ bench.top }}
{{ common.supplies(bench.iref) }}
{{ common.vstart_source(bench) }}
vramp ramp 0 dc {{ bench.levels(form)[0] | number }} ac 1
{{ common.load(bench, bench.patterns["spread"]) }}
.control
set num_threads=1
set least = 1e30
foreach level {{ bench.levels(form) | join(" ") }}
  alter vramp dc = $level
  op
  ac lin 1 {{ bench.ac_hz | number }} {{ bench.ac_hz | number }}
  let rnode = 1 / real(-i(vramp)) / 1e9
  echo "level_v = $level"
  echo "rnode_gohm = $&rnode"
  if rnode < $least
    set least = "$&rnode"
  end
end
echo "rnode_min_gohm = $least"
.endc
.end
