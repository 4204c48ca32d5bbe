{{ bench.name }} switch bench, {{ form }} form, written by {{ command }}
* The T-switch alone, twice. xon has rst asserted and both ends at vstart, and Ron is taken between
* ramp and vstart. xoff has rst low and its middle node held at the ramp level, as the follower holds
* it during the ramp, and the off resistance is that of its ramp side. Both are the real part of an
* admittance at {{ bench.ac_hz | number }} Hz.
xon ramp_on mid_on vstart_on vdd 0 {{ bench.switch }}
xoff ramp_off mid_off vstart_off 0 0 {{ bench.switch }}
vdd vdd 0 {vdd}
vstart_on vstart_on 0 dc {{ bench.vstart | number }}
vramp_on ramp_on 0 dc {{ bench.vstart | number }} ac 1
vstart_off vstart_off 0 dc {{ bench.vstart | number }}
vramp_off ramp_off 0 dc {{ bench.levels(form)[0] | number }} ac 1
vmid_off mid_off 0 dc {{ bench.levels(form)[0] | number }}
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
.endc
.end
