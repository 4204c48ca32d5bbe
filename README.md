# Pacro

Pacro is a Python tool that sizes and lays out the analog core of single-slope (Wilkinson) converters
on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first block will be a 12-bit
ramp generator. A PMOS regulated-cascode current source charges a grounded bank of cap_cmim units from
0.10 to 0.80 V in 4096 counts of a 20 MHz clock, and a T-switch of two sg13_lv_nmos resets the ramp to
`vstart` between conversions. The block is to be laid out whole with our own klayout.db primitives and
signed off on its extracted netlist. The same tool will then size a charge amplifier with a CR-RC
shaper from schematic benches.

## What is built today

Three cells of the ramp generator are drawn: the charging-current mirror, the reset T-switch and one
unit of the cap bank. Each is clean in the kit's KLayout DRC, matches its schematic in LVS and is
extracted by `signoff run`. The ngspice runner and the gm/ID tables of both devices at every corner are
built, and their lookups are compared with direct ngspice runs in the tests. The sizing of the whole
ramp generator is built: `pacro size` sizes ramp12_source, ramp12_tswitch and ramp12 from the tables,
predicts their figures at every corner, has xschem write their schematics and netlists (the document
Sizing the ramp generator, in `doc/`) and writes the testbenches. signoff runs the benches at every
corner, and every binding row and own row except noise is met on the schematic (the document
Testbenches of the ramp generator). `pacro predict` holds the sizing's predictions against those runs.
The sizing is not tied to ramp12. A second design of the project's own, ramp10 (10 bits at 20 MHz over
0.15 to 0.70 V, with its limits beside it in `designs/ramp10/`), is sized and drawn in xschem in CI, and
the tests hold the predicted output resistance and supply current of both designs against ngspice on
their netlists. ramp10 is not laid out or signed off.
Nothing is signed off yet. The layout of ramp12_source and ramp12, the noise bench and the charge
amplifier are not built, so `signoff run` ends in SIGNOFF OPEN, and every part that is missing or not
met stands in `signoff/pending`.

## Ramp generator cells

The layout is built from primitives in `pacro/layout/`, each a function of its sizes.

| primitive | module | content |
|---|---|---|
| mos | `pacro/layout/mos.py` | sg13_lv_nmos or sg13_lv_pmos, fingers of at most 10 um, contacts, gate strap, dummies |
| cmim | `pacro/layout/cmim.py` | one cap_cmim unit with its Metal5 and TopMetal1 plates, at most 5625 um2 (MIM.g) |
| ring | `pacro/layout/ring.py` | closed ptap or ntap guard ring |

ramp12_mirror and ramp12_cunit are drawn at the first-estimate sizes of the plan, each with a
hand-written SPICE schematic in `cells/`, and will be redrawn from the sizing in step 4. ramp12_tswitch
is drawn at the width and finger count that `pacro size` writes into `build/ramp12/sizing.json`, and its
schematic is the xschem netlist of the sizing.

| cell | content | ports |
|---|---|---|
| ramp12_mirror | M1 (4/20 um) and its reference device (16/20 um in four fingers) in a common-centroid row of three islands with a dummy at each island end, in an ntap ring | vdd iref m1d |
| ramp12_tswitch | the reset T-switch, two sg13_lv_nmos of the sized width (2.5/0.13 um in two fingers) in series, the ramp on the shared inner diffusion, in a ptap ring | ramp mid vstart rst vss |
| ramp12_cunit | one cap_cmim unit of the bank (74.5 x 74.5 um), bottom plate on vss, in a ptap ring | ramp vss |
| ramp12_source | the charging source with its regulation amplifier, sized by `pacro size`, not drawn yet | vdd vss iref rst out |
| ramp12 | the whole ramp generator, sized by `pacro size`, not drawn yet | vdd vss iref vstart rst ramp |

The mirror row reads [D R R D] [D M D] [D R R D], with M1 (M) between the two halves of the reference
(R). Every real finger has a gate beyond each of its diffusion strips, so M1 sees the same source and
drain diffusion as a reference finger. In the extraction of the CI run of commit 8fe25fd, M1 and each
of the four reference fingers have ad = as = 0.76 um2. The dummy on M1's drain side has both its
strips on m1d, so it adds no channel path to M1. It is in the schematic, while the five dummies with
every terminal on vdd are not.

Our own ring check, `ring_is_closed` in `pacro/rules.py`, finds whether a cell's Activ holds exactly one
closed ring, at least as wide as the narrowest ring that the primitive draws (0.30 um), around all
other Activ. The tests run it on the mirror and the T-switch. The cap unit has no Activ inside its
ring, so its test checks instead that the ring encloses the MIM.

## Tables

`pacro/spice.py` runs ngspice decks in batch through spicelib, each in its own folder under
`build/runs` with the kit's `.spiceinit` beside it, one ngspice thread per run and as many runs at a time
as there are cores. A run that prints an ngspice error, fails to converge, leaves a measure out or writes
a short raw file raises an error that names its log. `pacro/kit.py` reads the corners from the
specification and maps them to the sections of the kit's corner libraries.

`pacro/tables.py` sweeps sg13_lv_nmos and sg13_lv_pmos at the five corners over gate, drain and bulk
voltage, at 15 lengths from 0.13 to 10 um and five finger widths from 0.5 to 10 um. It also stores the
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

`signoff run` also says, in its `note:` lines, what it did not judge. In the CI run of commit 8b569c2
these were:

| note | what it leaves out |
|---|---|
| stretch row ..., missed on the schematic | nonlinearity_stretch (158.2 uV at ff_hot against 85 uV) and node_resistance (-5.28 GOhm at ff_hot), which gate nothing |
| stretch row area, not measured | the area row, for lack of the ramp12 layout |
| stretch row switch_ron, switch_roff, measured | the switch figures, printed without a limit |
| decks with kit devices that are in no layout | the bias diodes and the 16 load stages that stand in for the comparators in the ramp, reset, supply and node benches |
| cells that no bench measured | ramp12_mirror and ramp12_cunit, the first-estimate cells that step 4 redraws from the sizing |
| not laid out, so not checked | ramp12_source and ramp12 in DRC, LVS and extraction, whose rows are met on the schematic only |
| density rules run only on cells with density = true | density and fill, which are checked only on a finished tile |
| antenna rules are not run | the kit's antenna rules, which no check of the project runs in CI yet (pending row test:antenna_rules) |

The verdict line also counts the LEF, committed views and goals as not applicable, because there is no
LEF, no committed view and no goal yet.

## Set-up and commands

On a fresh Debian machine with the SG13G2 kit under `$PDK_ROOT` and `signoff` installed, `.ci/run`
installs the Debian packages and a Python environment in `build/venv` and runs both jobs below. After
that, with `build/venv/bin` on the PATH:

```
make signoff     # main job: draw every cell into build/gds, then signoff run signoff/ramp12.toml
make tables      # the gm/ID tables of every corner into build/tables (python3 -m pacro tables)
make size        # pacro size designs/ramp12/design.toml and designs/ramp10/design.toml into build/ramp12 and build/ramp10
make test        # the tests: python3 -m pytest -q, which need the tables and the sizing
make predict     # pacro predict --check: predictions against the last signoff run, and the predict: rows
```

`make pending` prints the pending list. No GDS, waveform or extraction output is committed. Everything
is rebuilt from source under `build/`.

## CI time

CI prints the wall time of every stage. The figures below are from one run of `.ci/run` on a clean
clone of commit fc56a62 with an empty HOME on eight cores (697 s in all). An earlier run, of commit
8b569c2 held to two cores with taskset, took 1100 s, with 552 s in the signoff stage. The sizing runs
in its own stage for ramp12 and ramp10, and again in the tests of `tests/test_size.py` and
`tests/test_amplifier.py`. The signoff stage runs the eight benches at five corners and the 20 mismatch
samples of the rout bench.

| stage | wall time on 8 cores |
|---|---|
| Debian packages | 2 s |
| Python environment | 24 s |
| tables (75 ngspice runs) | 32 s |
| sizing, schematics and benches of ramp12 and ramp10 (`make size`) | 206 s |
| tests (682 passed, 3 listed misses) | 266 s |
| layout | 1 s |
| signoff run (lock, DRC, LVS, extraction, benches at every corner, mismatch, two faults) | 163 s |
| predictions against the benches (`pacro predict --check`) | 3 s |

## Packages

`pyproject.toml` lists only the packages that Pacro imports: klayout for the layout primitives,
numpy, scipy and spicelib for the runner, the tables and the sizing, and jinja2 for the xschem
templates. pytest runs the tests, and matplotlib, needed only by `python3 -m pacro plots`, is the
`plot` extra, which CI does not install. xschem itself is a tool of the machine, like ngspice and
KLayout, and CI stops when it is missing.
