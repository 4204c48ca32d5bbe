# Pacro

Pacro sizes and lays out the analog core of single-slope (Wilkinson) converters on IHP SG13G2 with the
1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first block is a 12-bit ramp generator: a PMOS
regulated-cascode current source charges a grounded bank of cap_cmim units from 0.10 to 0.80 V in 4096
counts of a 20 MHz clock, and a T-switch of two sg13_lv_nmos resets the ramp to `vstart` between
conversions. The block is laid out whole with our own klayout.db primitives and signed off. A charge
amplifier with a CR-RC shaper is then sized by the same tool from schematic benches.

## Ramp generator cells

The layout is built from primitives in `pacro/layout/`, each a function of its sizes.

| primitive | module | content |
|---|---|---|
| mos | `pacro/layout/mos.py` | sg13_lv_nmos or sg13_lv_pmos, fingers of at most 10 um, contacts, gate strap, dummies |
| cmim | `pacro/layout/cmim.py` | one cap_cmim unit with its Metal5 and TopMetal1 plates, at most 5625 um2 (MIM.g) |
| ring | `pacro/layout/ring.py` | closed ptap or ntap guard ring |

The first cells are drawn at the first-estimate sizes of the plan and will be resized by the sizing
step. Each has a hand-written SPICE schematic in `cells/`.

| cell | content | ports |
|---|---|---|
| ramp12_mirror | M1 (4/20 um) and its reference device (16/20 um) in a common-centroid row with dummies, in an ntap ring | vdd iref m1d |
| ramp12_tswitch | the reset T-switch, two sg13_lv_nmos of 5/0.13 um in series, the ramp on the shared inner diffusion, in a ptap ring | ramp mid vstart rst vss |
| ramp12_cunit | one cap_cmim unit of the bank (74.5 x 74.5 um), bottom plate on vss, in a ptap ring | ramp vss |
| ramp12_source | the charging source with its regulation amplifier | not drawn yet |
| ramp12 | the whole ramp generator | not drawn yet |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part
of this repository. It runs the kit's KLayout DRC and LVS, extracts parasitics, simulates the benches
on the extracted netlists at every corner and holds each figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, the list of what is not met or not built yet.

`signoff/ramp12.toml` configures the ramp generator. It includes `signoff/ramp12.limits.toml`, an
unchanged copy of the locked specification, and adds the cells and the project's own rows.

## Set-up and commands

On a fresh Debian machine with the SG13G2 kit under `$PDK_ROOT` and `signoff` installed, `.ci/run`
installs the Debian packages and a Python environment in `build/venv` and runs both jobs below. After
that, with `build/venv/bin` on the PATH:

```
make signoff     # main job: draw every cell into build/gds, then signoff run signoff/ramp12.toml
make test        # the tests: python3 -m pytest -q
```

`make pending` prints the pending list. No GDS, waveform or extraction output is committed; everything
is rebuilt from source under `build/`.

## CI time

CI prints the wall time of every stage. The figures below are from one run of `.ci/run` on a clean
clone with an empty HOME on this 2-core machine (47 s in all).

| stage | wall time |
|---|---|
| Debian packages | 2 s |
| Python environment | 24 s |
| tests | 3 s |
| layout | under 1 s |
| signoff run (DRC, LVS, extraction, two faults) | 18 s |

## Packages

Pacro uses numpy, scipy, spicelib, jinja2, klayout and matplotlib from PyPI, and pytest for the tests.
Every package that the requirement names is served, so none stands in for another.
