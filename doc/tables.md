# gm/ID tables

Pacro sizes its devices from tables, not from hand models. The tables hold sg13_lv_nmos and sg13_lv_pmos
swept with ngspice on the kit's own models at every corner of the specification. Besides the usual gm/ID
quantities they hold the drain-junction leakage and the off current of the NMOS switch, because at 125 °C
these two set the output resistance of the ramp node (Design review of the ramp generator plan, findings
R1 and R2). The plan describes the tables in Pacro and the 12-bit ramp generator, section Tables.

## What is swept

Both devices are swept at the five corners of the specification: tt at 27 °C, and ss and ff at −40 and
125 °C (ss_cold, ss_hot, ff_cold, ff_hot), all at 1.2 V. Each instance of the DC sweep has one finger
(ng=1), its source at 0 V and the kit's default drain and source geometry. PMOS voltages are swept
negative and stored as magnitudes.

| axis | values |
|---|---|
| length | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 7 and 10 um |
| finger width | 0.5, 1, 2, 5 and 10 um |
| VGS | 0 to 1.2 V in 20 mV steps (61 points) |
| VDS | 0 to 0.3 V in 25 mV steps, then 0.35 to 1.2 V in 50 mV steps (31 points) |
| VSB | 0, 0.2, 0.4, 0.6 and 0.8 V |

The drain grid is finer below 0.3 V because the current of a weakly inverted device still rises there.
The finger widths are all swept because the model's current per um depends on them. At L = 1 um, tt,
VGS = 0.6 V and VDS = 0.6 V, the NMOS carries 0.99, 1, 1.04, 1.14 and 1.25 times the current per um of a
1 um finger in fingers of 0.5, 2, 5 and 10 um, and the PMOS 1.07, 1, 0.94, 0.89 and 0.87 times.

The model's gds is the slope of the whole drain current, which holds the avalanche current to the bulk
and the tunnelling current to the gate as well as the channel. Neither has a conductance of its own in
the model's operating point, so the DC runs also save iavl and igd, and the build stores their slopes
against VDS as gavl and ggd. The slope of iavl is taken on its logarithm, because the avalanche current
rises nearly exponentially with VDS. These two parts matter only in a cascode, which multiplies the
channel's conductance but not theirs. In ramp12's M2 at ff_cold with the ramp at 0.10 V they are 0.03%
of its gds and carry 72% of the output current (document Sizing the ramp generator).

The drain junction is taken from five more devices (L = 1 um) with gate, drain and source at 0 V and the
bulk swept over 0 to 1.2 V of reverse bias in 25 mV steps. The base probe has W = 1 um, AD = 1 um² and
PD = 4 um. Three others each change one of them (AD = 2 um², PD = 6 um, W = 2 um), and the fifth is the
W = 2 um probe drawn as two fingers. Their differences give the leakage and capacitance per bottom area,
per um of STI edge and per um of gate edge, and the per-finger offset that the model adds to the gate
edge (+20 nm for the NMOS, −30 nm for the PMOS).

The off current is swept for the NMOS only, at every length and finger width, with the gate and bulk at
0 V, the source at 0.10 V (the bottom of the span) and the drain from 0 to 1.2 V in 5 mV steps.

Noise comes from the kit's .noise, because the first estimate of the white noise was half of what the
model gives (finding R6). For each length, with 1 um fingers and |VDS| of 0.2 and 0.6 V, the gate voltages
are placed where gm/ID is 0.85, 0.65, 0.45 and 0.25 of its peak, on the strong-inversion side. Each
spectrum runs from 1 Hz to 10 MHz at four points per decade and is fitted to white + K/f + B·f² by least
squares on the relative error. The f² term only absorbs the rise from the gate resistance above a few MHz
and is not stored. The build stops if a fit misses any point by more than 10% or gives a coefficient
that is not positive. In the build of commit b46f852 the worst point of any fit was 2.1% off.

## Stored quantities

Every table is one file per device and corner, `build/tables/{nmos,pmos}_{corner}.npz`, in SI units.
Quantities that scale with width are per metre of gate width, so A/m reads directly as uA/um.

| key | shape | unit | content |
|---|---|---|---|
| vgs, vds, vsb | 61, 31, 5 | V | sweep grids |
| lengths, fingers | 15, 5 | um | sweep grids |
| ids, gm, gmb | (finger, length, vsb, vds, vgs) | A/m, S/m | channel current and its derivatives |
| gds, gjd | same | S/m | drain conductance as the model reports it, and the drain junction's part of it |
| gavl, ggd | same | S/m | the parts of gds that the avalanche current (drain to bulk) and the gate-drain tunnelling current carry |
| cgg, cgs, cgd, cgb, cdd, cjd, cjs | same | F/m | capacitances |
| vth, vdss | same | V | threshold and saturation voltage |
| reverse | 49 | V | junction reverse bias |
| ijd_area, ijd_edge, ijd_gate, ijd_offset | 49, 49, 49, scalar | A/m², A/m, A/m, m | junction leakage per bottom area, STI edge and gate edge, gate-edge offset per finger |
| cjd_area, cjd_edge, cjd_gate, cjd_offset | same | F/m², F/m, F/m, m | junction capacitance, same split |
| off_drain, off_current | 241, (finger, length, 241) | V, A/m | NMOS off current (NMOS tables only) |
| noise_vds | 2 | V | 0.2 and 0.6 V |
| noise_vgs, noise_ids, noise_gm | (length, noise_vds, point) | V, A/m, S/m | bias of the four noise points |
| noise_white, noise_flicker | same | A²/Hz/m, A²/m | white density and K of K/f |
| temp, vdd, process | scalar | | corner the table was built for |

## Building

```
make tables
```

runs `python3 -m pacro tables`, which prints each run as it ends. Corner names after the command build
only those corners. At each corner every device has five DC runs (one per VSB) and a junction run, and
the NMOS has an off-current run, which makes 13 runs per corner and 65 in all. The noise runs follow,
one per device and corner, so the build makes 75 ngspice runs. They go to `build/runs/tables`, one
thread each and as many at a time as there are cores. `build/tables/manifest.json` records the count and
the time of each build. The build used for the comparison figures below recorded 75 runs in 25.9 s on
this machine with 8 cores. The tables are not committed. A table whose corner no longer matches the
specification, or whose lengths or fingers differ from the code, is refused on loading with a request
to run `make tables`.

## Lookup

`tables.load(device, corner)` returns a Table, and `tables.lookup()` goes straight to an operating point:

```python
from pacro import tables

point = tables.lookup("pmos", "ss_hot", length=2.0, vds=0.6, gm_id=10.0, current=1e-6)
print(point, point.gm / point.gds)
```

Lengths must be table lengths, because there is no interpolation in length. `Table.curves()` gives every
stored quantity against the table's gate voltages at one drain voltage, bulk voltage and finger width. It
interpolates with scipy cubic splines along VDS and then VSB, on the logarithm of ids, gm, gds, gjd, gavl
and gmb. The 0 V drain column, where ids and gm vanish, stays out of the logarithm, and below 25 mV the
values are interpolated linearly. A finger width between table fingers is interpolated linearly in
log(finger). Fingers wider than 10 um are refused, because the kit's PMOS model gives too little current
per um there (finding R12), and so are fingers below 0.5 um.

`Table.bias()` takes two of gm/ID, current and width. It resamples the curves twenty times finer along
VGS and finds the gate voltage either from gm/ID, on the branch above the gm/ID peak, or from the current
density. Currents below 1e-4 A/m (0.1 nA per um) are left out, because at ss_cold the model's gm there is
numerical noise. The operating point carries the per-width quantities scaled by its width and its
drain-current noise. Its gds is the model's gds less gjd, because the drain junction goes to the bulk
and not to the source. The junction of a drawn drain comes from `Table.junction()` instead. The point's
gds still holds gavl and ggd, which it also carries apart, so a cascode takes its channel as
gds − gavl − ggd. The noise lookup normalises the stored points to γ = S/(4kT·gm) for the white part
and to K·L/(gm²/W) for flicker, interpolates them against gm/ID and between the two drain voltages, and holds
the nearest value outside the stored range.

`Table.junction(reverse, area, perimeter, gate_edge, fingers)` returns the leakage (A), its slope against
reverse bias (S) and the capacitance (F) of a drain, with the area in um², the perimeter in um as SPICE
counts it (gate edge included), the drawn width as the gate edge and the device's finger count.
`Table.off_current(length, width, drains)` returns the off current in A at the given drain voltages.

Each kind of lookup is compared with a direct ngspice run in `tests/test_tables.py`. The table below
gives the largest error of each comparison on the current build of 75 runs.

| lookup | direct run | largest error |
|---|---|---|
| drain current, gm, gds and cgg, at tt and ff_hot, VSB = 0 | op | 0.31% (PMOS gds at ff_hot) |
| drain junction of a W = 1 um, ng = 2 PMOS at 0.5 V, ff_hot: leakage, slope, capacitance | DC sweep, AC with the bulk driven | 0.00%, 0.01%, 0.31% |
| off current of the NMOS switch at ff_hot, 0.05 to 0.8 V | DC sweep | 2.9% (W = 2 um, ng = 2, at 0.0975 V) |
| gavl and ggd of ramp12's M2 (1/0.75 um, ng = 2) at 0.95 and 0.22 V and of a 1/0.5 um NMOS at 1.0 V | slopes of the bulk and gate currents, drain stepped by 5 mV either way | gavl 0.27%, ggd 2.0% (M2 at 0.22 V, tt) |
| white noise of a W/L = 4/10 um PMOS at 0.342 uA and 0.18 V, tt and ff_hot | .noise, floor of the spectrum | 0.8%, 1.7% |
| flicker K of a W/L = 4/2 um PMOS at gm/ID = 17 and 0.4 V, tt | .noise, f·S(f) at 1 Hz | 1.6% |

The gavl and ggd row comes from the build that added them (commit 2ec840e, 75 runs in 69 s on three
cores), in which every other stored array is the same as before. The figures of each comparison are
printed by `python3 -m pytest -s tests/test_tables.py`.

## Plots

The plots are written into `doc/tables` by

```
python3 -m pacro plots
```

from the tables that `make tables` built from commit b46f852. The figures quoted with them are lookups
through `pacro.tables` on the same build. matplotlib is needed only for this command (the `plot` extra).

### gm/ID against current density

![gm/ID against ID/W](tables/gm_id.png)

*gm_id.png, written by `python3 -m pacro plots`. 1 um fingers, |VDS| = 0.6 V, VSB = 0, at tt, ss_hot and
ff_hot, from 1e-4 A/m up.*

This is the usual sizing chart. A chosen gm/ID and length give the current density, and the current then
gives the width. The peak gm/ID at tt is 27.6 /V (NMOS) and 25.9 /V (PMOS) at 0.13 um, and 30.7 to 32.0 /V
from 0.5 um up. At 125 °C it drops to 22.3 to 23.7 /V from 0.5 um up, and to 18.9 /V for the 0.13 um PMOS
at ff_hot, so a gm/ID target must be reachable at the hot corners, not only at tt.

### Intrinsic gain

![gm/gds against gm/ID](tables/gain.png)

*gain.png, written by `python3 -m pacro plots`. Same devices and bias, channel gds, from the gm/ID peak
towards strong inversion, the branch that the lookup uses.*

At gm/ID = 10 /V and tt, the NMOS gives a gain of 18, 27, 41 and 67 at 0.13, 0.5, 2 and 10 um, and the
PMOS 17, 90, 237 and 674. From 0.5 um up a PMOS gives three to ten times the gain of an NMOS of the same
length.

### Drain-junction leakage

![junction leakage against reverse bias](tables/junction.png)

*junction.png, written by `python3 -m pacro plots`. The 1 um drain of a W = 1 um, ng = 2 device as the
kit's subcircuit computes it, AD = (W/ng)·z2/2·ng = 0.19 um², PD = (W/ng + z2)·ng = 1.76 um with
z2 = 0.38 um, and 1 um of gate edge.*

At 125 °C the PMOS drain leaks 56 pA (ss_hot) and 65 pA (ff_hot) at 0.6 V, almost linearly in reverse
bias. Over 0.4 to 1.1 V, which is the ramp from 0.80 down to 0.10 V against a well at 1.2 V, its
small-signal resistance is 11.3 to 11.7 GOhm at ss_hot and 9.7 to 10.0 GOhm at ff_hot. That is about 10
to 12 GOhm per um of width, and it sets the output resistance of the ramp source at both hot corners, so
M2 must stay narrow (finding R2). Nearly all of it (99.99%) is the gate-edge term, so it scales with the
width of the device and not with the drain area. At tt the same drain is at about 53,000 GOhm. An NMOS
drain of the same shape is at 1,900 to 2,600 GOhm at the hot corners.

### Off current of the reset switch

![off current against drain voltage](tables/off_current.png)

*off_current.png, written by `python3 -m pacro plots`. sg13_lv_nmos, W = 1 um, L = 0.13 um, gate 0 V,
source 0.10 V, bulk 0 V.*

Above 0.10 V the current rises steeply. Its slope at 0.10 V is a resistance of 0.23 GOhm at ff_hot,
9.6 GOhm at ss_hot and 113 GOhm at tt, and at 0.80 V the device carries 0.42 nA at ff_hot. A single switch
wide enough for the reset (2.1 to 2.5 um) would load the ramp node with about 0.1 GOhm at ff_hot, far
below the 3 GOhm of the node_resistance row, which is why the reset is a T-switch whose middle node
follows the ramp (finding R1). Below 0.10 V the drain becomes the source and the current changes sign,
which is the dip at 0.10 V.

## Limits of the tables

The noise points sit at |VDS| of 0.2 and 0.6 V only, and a lookup below 0.2 V takes the 0.2 V figures.
The white noise of the PMOS at 0.18 V agrees with a direct .noise run within the 5% of its test. The
noise of a device with its source off the bulk uses the normalised figures of VSB = 0.

The off-current table holds one bias, source at 0.10 V with the gate at 0 V. Other source levels of the
switch need their own sweep.

Lengths above 10 um are not in the tables. A longer device is drawn as units in series, and the sizing
treats each unit from the table.
