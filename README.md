# Pacro

Pacro is a Python tool that sizes and lays out the analog core of single-slope (Wilkinson) converters
on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first block will be a 12-bit
ramp generator. A PMOS regulated-cascode current source charges a grounded bank of cap_cmim units from
0.10 to 0.80 V in 4096 counts of a 20 MHz clock, and a T-switch of two sg13_lv_nmos resets the ramp to
`vstart` between conversions. The block is to be laid out whole with our own klayout.db primitives and
signed off on its extracted netlist. The same tool will then size a charge amplifier with a CR-RC
shaper from schematic benches.

## What is built today

The ngspice runner and the gm/ID tables of both devices at every corner are built, and their lookups
are compared with direct ngspice runs in the tests. `pacro size` sizes ramp12_source, ramp12_tswitch and
ramp12 from the tables, predicts their figures at every corner, has xschem write their schematics and
netlists (the document Sizing the ramp generator, in `doc/`), writes the testbenches and writes the cell
description (`build/ramp12/cells.json`) from which both the schematics and the layout are drawn.
The whole ramp12 is drawn from the sizing (the document Layout of the ramp generator): ramp12_source,
the charging source with its regulation amplifier, the reset block with the T-switch and its follower,
and the bank of 17 units over them. The T-switch and one unit of the bank are also drawn as cells of
their own. Each cell is clean in the kit's KLayout DRC, matches its schematic in LVS and is extracted by
`signoff run`, ramp12 is clean in the kit's antenna rules, and every binding row but noise is met on the
extracted netlists at every corner (the document Testbenches of the ramp generator). The converter ends
every count window at the count of its last gain calibration, so the ramp stops near 0.85 V with the
source in regulation. `pacro/ramp/window.py` computes that count for the ramp
bench and, later, for the converter model, and a whole-window bench keeps the ramp that follows a whole
window for the datasheet. `pacro predict` holds the sizing's predictions against those runs.
The sizing is not tied to ramp12. Two more designs of the project's own, ramp10 (10 bits at 20 MHz over
0.15 to 0.70 V) and slow10 (10 bits at 5 MHz over 0.20 to 0.70 V with a noise target of 200 uV, which
chooses its own drop across M1 from a range), each with its limits beside it in `designs/`, are sized and
drawn in xschem in CI. The tests hold the predicted output resistance, supply current and source noise of
all three designs against ngspice on their netlists and draw the layout of ramp10's source. Neither
ramp10 nor slow10 is signed off.
Nothing is signed off yet. The layout of ramp12, the noise bench and the charge amplifier are not
built, so `signoff run` ends in SIGNOFF OPEN, and every part that is missing or not met stands in
`signoff/pending`.

## Ramp generator cells

The layout is built from primitives in `pacro/layout/`, each a function of its sizes.

| primitive | module | content |
|---|---|---|
| mos | `pacro/layout/mos.py` | sg13_lv_nmos or sg13_lv_pmos, fingers of at most 10 um, contacts, gate strap, dummies |
| cmim | `pacro/layout/cmim.py` | one cap_cmim unit with its Metal5 and TopMetal1 plates, at most 5625 um2 (MIM.g) |
| ring | `pacro/layout/ring.py` | closed ptap or ntap guard ring |
| diode | `pacro/layout/diode.py` | the kit's dantenna or dpantenna antenna diode, at least 0.48 x 0.48 um, for a net that reaches only gates |

Every cell is drawn from the sizing and its schematic is the xschem netlist of the sizing:
ramp12_tswitch and ramp12_cunit at the switch width and unit side in `build/ramp12/sizing.json`, and
ramp12_source and ramp12 from the cell description. The document Layout of the ramp generator
describes the floor plans. The first-estimate mirror cell of step 1 is retired, because
M1 and its reference are now drawn in the array of ramp12_source.

| cell | content | ports |
|---|---|---|
| ramp12_source | the mirror array of M1, its reference and the replica column in common centroid, M2 and the steering twin, the interdigitated amplifier pair, the amplifier's other devices and its logic, each group in its own ring, and the compensation cap over the array (120 x 379 um) | vdd vss iref rst out |
| ramp12_tswitch | the reset T-switch, two sg13_lv_nmos of the sized width (2.5/0.13 um in two fingers) in series, the ramp on the shared inner diffusion, in a ptap ring | ramp mid vstart rst vss |
| ramp12_cunit | one cap_cmim unit of the bank at the sized side (74.8 x 74.8 um), bottom plate on vss, in a ptap ring | ramp vss |
| ramp12 | the whole ramp generator: ramp12_source, the reset block (ramp12_tswitch and its follower, the follower pair in an NWell of its own, all in one ptap ring) beside it, and the bank of 17 cap_cmim units of 74.8 um over both | vdd vss iref vstart rst ramp |

Our own ring check, `ring_is_closed` in `pacro/rules.py`, finds whether a cell's Activ holds exactly one
closed ring, at least as wide as the narrowest ring that the primitive draws (0.30 um), around all
other Activ. The tests run it on the T-switch. The cap unit has no Activ inside its
ring, so its test checks instead that the ring encloses the MIM.

`pacro layout` also writes, beside each GDS, the guard rings that the layout code names
(`NAME.rings.json`, each ring by its outer box and width). `python3 -m pacro rings GDS [GDS ...]` checks
that the Activ of every named ring covers its whole frame, and fails on a ring with a gap, on a GDS
without that file and on a file that names no ring. CI runs it on every built GDS, and the fault
guard_ring_removed_own_check of `signoff/ramp12.toml` removes the T-switch's ring and expects it to
report "ring switch  not closed", besides the kit's LU.b.

`python3 -m pacro rules GDS [GDS ...]` runs two more of our own checks on the top cell of every file
and prints one line per check and cell. CI runs it on every built GDS. It exits non-zero when a check fails or cannot run, which
includes a missing or unreadable file and a file without exactly one top cell. These checks are
separate from the kit's DRC that `signoff` runs.

| rule | layer | limit |
|---|---|---|
| LU.b | N+ Activ outside NWell | within 20 um of a substrate tie (p+ Activ outside NWell) |
| M1.e | Metal1 | 0.22 um beside a line wider than 0.3 um, over any run |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um over a run above 1 um |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 um beside a line wider than 10 um over a run above 10 um |
| TM2.bR | TopMetal2 | 5 um beside a line wider than 5 um over a run above 50 um |

N+ and ties are derived as in the kit's deck, so Activ under nSD.block is not N+, and PWell.block
and the edge of DigiSub are taken out of the substrate like NWell. LU.b is measured at every point of the N+, not per polygon as in the kit: we report
the farthest point and its exact distance, and the true figure lies at most 5 nm above it. A
figure in those last 5 nm below 20 um is undecided and fails. For the default T-switch the
farthest N+ is 1.384 um from its ring, on the centre line of the ring opening.

`python3 -m pacro antenna GDS [GDS ...]` runs the kit's antenna deck (its `run_drc.py` with the antenna
rules) on the top cell of each file and reads the report database it writes. It exits non-zero on any
violation, and when the deck cannot run or its report cannot be read. CI runs it on ramp12, the whole
block, in a stage of its own after our own layout checks. The only net of the source that reaches gates
alone is rst, and the sizing gives it the kit's dpantenna of 0.48 x 0.48 um, drawn beside the rst
inverter's PMOS.

## Tables

`pacro/spice.py` runs ngspice decks in batch through spicelib, each in its own folder under
`build/runs` with the kit's `.spiceinit` beside it, one ngspice thread per run and as many runs at a time
as there are cores. A run that prints an ngspice error, fails to converge, leaves a measure out or writes
a short raw file raises an error that names its log. `pacro/kit.py` reads the corners from the
specification and maps them to the sections of the kit's corner libraries.

`pacro/tables.py` sweeps sg13_lv_nmos and sg13_lv_pmos at the five corners over gate, drain and bulk
voltage, at 15 lengths from 0.13 to 10 um and five finger widths from 0.5 to 10 um. It also stores the
parts of the drain conductance that the avalanche and gate-drain currents carry, the
drain-junction leakage per bottom area, STI edge and gate edge, the off current of the NMOS switch with
its source at 0.10 V, and the drain-current noise from .noise fitted as white plus flicker. The lookup
gives the width, current, gm, gds, capacitances and noise of a device at a chosen gm/ID or current. The
document gm/ID tables (in `doc/`) describes the sweep and the lookup and shows the plots.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part
of this repository. It runs the kit's KLayout DRC and LVS, extracts parasitics, simulates the benches
on the extracted netlists at every corner and holds each figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, the list of what is not met or not built yet.

`signoff/ramp12.toml` configures the ramp generator. It includes `signoff/ramp12.limits.toml`, an
unchanged copy of the locked specification, and adds the cells and the project's own rows.
`signoff/csa_shaper.limits.toml` is copied the same way and has no configuration yet. When the locked
specification changes, the lock check of `signoff run` fails until the copies are renewed from the
project's root with

```
rsync -rl --exclude pending ../shared/lock/ .
```

The project's `signoff/pending` narrows the locked pending list and is never overwritten by the copy.
The lock is compared only where the locked specification sits beside the checkout. In a clone
elsewhere the verdict line counts the lock as not applicable.

`signoff run` also says, in its `note:` lines, what it did not judge. In a whole run outside CI on the
layout of commit 39caf0b these were:

| note | what it leaves out |
|---|---|
| stretch row ..., met or missed | nonlinearity_stretch (26.3 uV at ff_hot against 85 uV, met), node_resistance (-4.97 GOhm at ff_hot, missed) and area (125,042 um2 against 40,000 um2, missed by the bank alone), which gate nothing |
| stretch row ..., measured | amp_headroom_end and amp_input_margin_end (the amplifier at the highest end level of a calibrated window, least 63.9 mV and 17.1 mV), the current of ramp12_source alone (3.68 to 3.82 uA on its extracted netlist), the switch figures and nonlinearity_after_whole_window (at most 156.1 uV at ff_hot), printed without a limit |
| decks with kit devices that are in no layout | the bias diodes and the 16 load stages that stand in for the comparators in the ramp, reset, supply, node and whole benches, the copies of the amplifier devices that the op bench reads (the document Testbenches of the ramp generator), and the switch bench's own devices |
| cells that no bench measured | ramp12_cunit, the unit cell, whose units the benches reach inside ramp12, where the bank is drawn as bare cap_cmim plates without the unit's ring |
| density rules run only on cells with density = true | density and fill, which are checked only on a finished tile |
| antenna rules are not run | the kit's antenna rules, which CI runs on ramp12 with `python3 -m pacro antenna` in a stage of its own |

The verdict line also counts the LEF, committed views and goals as not applicable, because there is no
LEF, no committed view and no goal yet.

## Set-up and commands

On a fresh Debian machine with the SG13G2 kit under `$PDK_ROOT` and `signoff` installed, `.ci/run`
installs the Debian packages and a Python environment in `build/venv` and runs both jobs below. After
that, with `build/venv/bin` on the PATH:

```
make signoff     # main job: draw every cell into build/gds, then signoff run signoff/ramp12.toml
make tables      # the gm/ID tables of every corner into build/tables (python3 -m pacro tables)
make -j3 size    # pacro size designs/NAME/design.toml into build/NAME, for ramp12, ramp10 and slow10 at once
make test        # the tests: python3 -m pytest -q, which need the tables and the sizing
make predict     # pacro predict --check: predictions against the last signoff run, and the predict: rows
```

`make pending` prints the pending list. No GDS, waveform or extraction output is committed. Everything
is rebuilt from source under `build/`.

## CI time

CI prints the wall time of every stage. The figures below are from one run of `.ci/run` on a clean
clone of commit 4d01512 with an empty HOME on eight cores (2841 s in all). An earlier run of commit
71fc8e6, before ramp12 was drawn, took 2076 s, and the same stages vary by a quarter from run to run on
this machine (the tests took 791 s in a run of commit fc8eebf). The sizing runs in its own stage for
ramp12, ramp10 and slow10 at once, again in the tests of `tests/test_size.py` and
`tests/test_amplifier.py` (two more designs of the amplifier's reach among them), and once more in each
of the two faults that change the cell description. The signoff stage runs DRC, LVS and rc extraction of
the four cells, the nine benches at five corners on the extracted netlists (the whole ramp12 for the
ramp, whole, node, reset and supply benches), the 20 mismatch samples of the rout bench and seven faults.

| stage | wall time on 8 cores |
|---|---|
| Debian packages | 2 s |
| Python environment | 31 s |
| tables (75 ngspice runs) | 37 s |
| sizing, schematics and benches of ramp12, ramp10 and slow10 (`make -j3 size`) | 474 s |
| tests (1114 passed, 6 listed misses) | 1038 s |
| layout | 3 s |
| own layout checks (`pacro rules`, `pacro rings`) | 3 s |
| antenna rules (`pacro antenna` on ramp12) | 11 s |
| signoff run (lock, DRC, LVS, extraction, benches at every corner in 761 s, mismatch, seven faults in 475 s) | 1237 s |
| predictions against the benches (`pacro predict --check`) | 5 s |

## Packages

`pyproject.toml` lists only the packages that Pacro imports: klayout for the layout primitives,
numpy, scipy and spicelib for the runner, the tables and the sizing, and jinja2 for the xschem
templates. pytest runs the tests, and matplotlib, needed only by `python3 -m pacro plots`, is the
`plot` extra, which CI does not install. xschem itself is a tool of the machine, like ngspice and
KLayout, and CI stops when it is missing.
