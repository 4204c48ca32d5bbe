# Layout of the ramp generator

ramp12_source, the regulated-cascode source with its amplifier, replica branch and steering twin, is
drawn by `pacro/layout/source.py` from the cell description that `pacro size` writes beside the
schematics (`build/ramp12/cells.json`). The xschem schematic is written from the same description, so
every width, length, finger count and net of the layout is the schematic's, and no size is typed in the
layout code. `make layout` draws the cell into `build/gds/ramp12_source.gds`.

The layout code knows the roles of the device groups by the names that `pacro/ramp/cells.py` gives
them (M1, MR and MC for the array, M2 and MT for the cascode, MPA and MPB for the pair, and so on), and
takes every size and net from the description. It refuses a description with a device missing, a device
it has no place for, a size that is not a number or a finger off the 5 nm grid, and says which device.
The sizing draws its amplifier devices with fingers on that grid for this reason (the pair is
36.88 um a side in four fingers of 9.22 um).

## Floor plan

From the bottom up:

| part | ring | content |
|---|---|---|
| array | ntap | M1, its reference and the replica column, 26 columns of eight 9.74/10 um units, a dummy column at each end |
| cascode | ntap | M2 and the steering twin, each two fingers of 0.5/0.75 um with a dummy at each end |
| logic | ptap | the pass devices and the NMOS of the rst inverter |
| pullups | ntap | the gate pull-ups, the PMOS of the rst inverter and the antenna diode of rst |
| pair | ntap | the amplifier pair, interdigitated on one diffusion with a dummy at each end |
| pmos | ntap | the amplifier tail and the replica follower |
| mirror | ptap | the amplifier's NMOS mirror and the shifter sinks |
| shifters | ptap | the level shifters and the replica's NMOS diode |

The 54 x 54 um compensation cap sits over the array, which is wired on Metal1 and Metal2 alone, so it
takes no area of its own. Its bottom plate is on vss and shields the array from the top plate on ga.
Each group above the array has a routing channel over its ring, and every group is pushed right
against the spines. A Metal2 stub rises from every contacted strip, gate strap and ring to the Metal3
track of its net in that channel, and every track runs right to a Metal4 spine of its net. The array's
drains, its gate straps and its ring leave on Metal2 lines straight to the spines. The ports rst, vdd,
vss, iref and out are labelled on their spines at the bottom of the cell, in that order, so that a
supply lies between rst and the bias and output spines.

The nets that switch with rst (rstb, g2 and gt, found from the description as the drains of devices
that rst or one of them gates) take the last tracks of each channel and the last spines, two empty
lanes away from the quiet nets and one from each other. The placement keeps g2 and gt short. While M2
is off, g2 sits at vdd, and when rst falls its pass gate shares that charge with ga. On the first
drawing of the whole block, with the pass gates at the top of the cell and g2 beside ga, g2 carried
86 fF of wiring and ga jumped by 16 mV at the fall of rst, which lifted m1d by 21.8 mV at tt and
28.0 mV at ss_hot on the extracted netlist against the 25 mV of m1d_excursion (4.7 mV on the
schematic). With the pass gates and pull-ups right above the cascode, g2 carries 13.9 fF and gt
16.4 fF, and m1d moves by 5.6 mV at ss_hot (`signoff sim signoff/ramp12.toml ramp --corner ss_hot`,
outside CI, on the layout of commit 39caf0b).

The cell is 120.4 x 378.7 um, 45,602 um2 (CI run of commit 7c7ba8c). Of that, the array with its
ring takes 106 x 306 um.

## The array

Each column is one diffusion strip of ten gates in series: the eight units and a dummy unit at each
end. Only the source strip, the drain strip and the two outer strips are contacted, and the strips
between the units are left bare. The columns are ordered in common centroid, mirrored about the middle
of the array, with the labels of each half spread in proportion to their counts and an odd count's last
column in the middle. For ramp12 (R reference, M M1, C replica) the order is

```
D  R R M R R R R R M R R R M C R R R M R R R R R M R R  D
```

The centroid of M1's units lies a tenth of a column pitch from that of the reference, and every real unit has a
unit beside it along its column and a column above and below it.

The columns stand in pairs. Both columns of a pair share their ten poly gate bars, the eight of the
units strapped above the pair to iref and the two of the end dummies tied below it to vdd. An ntap
stripe runs between every two pairs, because a 104 um strip tied only by the ring would leave P+
50 um from a tie, against the 20 um of LU.a. The outer strip on the source side is tied to the source
strip over the dummy gate, and a Metal1 rail runs up through every column and stripe to the ring.

## Dummies

A dummy whose every terminal sits on one net is dropped by LVS, and every other one is a device of the
cell, in its schematic as in its layout. `pacro/ramp/cells.py` therefore adds to the description:

- the drain-end dummy of each array column (M1_n_D, MR_n_D, MC_1_D), off, both strips on the column's drain;
- the units of the two dummy columns (MDA_n, MDB_n), both strips on vdd, gates on the iref bars that
  they share with the column beside them;
- the end dummies of M2 and the twin (both strips on m1d) and of the pair (on na at the left and ga at
  the right, because the pair's island starts and ends on a drain for its odd finger count).

The layout checks each of them against what it draws and refuses a description where one is missing or
on the wrong net. The dummies add their junctions and gate capacitance to the schematic benches too.

## M2, the twin and the pair

M2 and the twin each have their two fingers around a shared inner strip, M2's on out and the twin's on
vss, with m1d on both outer strips. In the extracted netlist the drain of M2 on out has 0.19 um2 and
1.76 um (gate edges included), the same as the kit's model gives for w = 1 um and ng = 2, which is what
the sizing assumed for the junction leakage (`tests/test_source_layout.py`). The same test draws M2 in
one finger with out at the end of its diffusion, next to its dummy, and the netlist then puts 0.38 um2
and 2.76 um on out, twice the sized area, so the test fails as it should. The drawn p+ on out is larger
still there, because the dummy's outer strip, 0.34 um2 more, is lost as described below.

The pair is drawn drain strips first: the drains alternate between the two devices and the common
source lies between them, so each device gets its four fingers (MPA MPB MPB MPA MPA MPB MPB MPA, with
a dummy on na at each end). Where the pair's gates are too short to carry a Via1 stub over them, the
island is cut between its runs of gates so that each strap can reach past its right end.

## Antenna diode

The port rst reaches only gates in ramp12_source: MGT and MIN in the logic ring, MUT and MIP in the
pullups ring. Without a diode on it, the kit's antenna deck found the cumulative metal over those four
gates at 238 to 277 times their area, against 200, and 158 of that was the Metal4 spine (on the cells
that CI built from commit 71fc8e6, when those devices sat in the pmos and logic rings at the top). `pacro/ramp/cells.py`
therefore gives every net of the source that reaches only gates a diode of the kit's smallest size,
0.48 x 0.48 um (DRST for rst). It is a kit device like the others, so the schematic shows it with the
kit's symbol, LVS compares it by area, and the benches simulate the kit's model, which every corner
loads through `cornerDIO.lib`.

The diode is a dpantenna, p+ in the NWell of the pullups ring with its cathode on vdd, so it is reverse
biased while rst stays between the rails. It sits right of the last device of its ring with a gate on
rst (MUT), level with that gate strap, and is joined to it on Metal1. MIP reaches it through the Metal2
stubs and the Metal3 track of rst in the pullups channel, and MGT and MIN through the Metal4 spine, whose
area is what made the diode necessary.

`pacro/layout/diode.py` draws the dantenna as well (n+ in the substrate, anode on vss), which the deck
counts just the same. We did not use it here because Magic 8.3.629 crashes (signal 11) in its
resistance extraction on a dantenna, whose second terminal is the substrate, and ramp12_source is
extracted with `parasitics = "rc"`. The dpantenna, whose second terminal is the well, extracts cleanly
with resistance. A dantenna is fine in a cell extracted with `parasitics = "c"`.

In runs outside CI with the diode drawn, the kit's DRC was clean on ramp12_source, LVS matched its 284
devices and the antenna deck found no violation. On the whole ramp12 of commit fe418e4 the deck also
finds none, outside CI; the rst wiring of the reset block reaches the diode through the Metal4 of the
top cell. CI now runs the deck on ramp12 in a stage of its own, and any violation fails CI.

## On the extracted netlist

signoff extracts the cell with Magic (`parasitics = "rc"`) and runs the rout, op and loop benches on
that netlist at every corner. The extracted figures below are from the CI run of commit 7c7ba8c. The schematic figures are from
`signoff sim signoff/ramp12.toml rout op loop --schematic`, run outside CI on the same sizing and
netlists.

| row | limit | schematic, worst | extracted, worst |
|---|---|---|---|
| output_resistance | at least 3 GOhm | 6.34 GOhm, ff_hot | 6.38 GOhm, ff_hot |
| output_resistance_mismatch (20 samples, tt) | at least 3 GOhm | 55.6 GOhm | 56.0 GOhm |
| phase_margin | at least 60 deg | 75.4 deg, ff_cold | 71.2 deg, ff_cold |
| amp_headroom | at least 50 mV | 63.0 mV, ff_hot | 63.1 mV, ff_hot |
| amp_input_margin | at least 0 mV | 13.2 mV, ff_hot | 13.3 mV, ff_hot |
| source_supply_current (stretch) | none | 3.84 uA, ss_cold | 3.84 uA, ss_cold |

The phase margin falls by 3.7 to 4.2 degrees at every corner. The wiring adds 70 to 130 fF to each node
of the loop (m1d 114 fF, g2 80 fF, na 82 fF, lsm 77 fF and lsr 82 fF), which lowers the amplifier's
inner poles, and the sizing's phase estimate holds no wiring. The least output resistance moves by less
than 1%, because at the hot corners it is set by M2's drain junction, which the layout draws as sized.

In the rc netlist a dummy with both strips on one net keeps its inner strip as its drain area and
loses its outer strip, so of the 36.5 um2 of p+ drawn on m1d the netlist holds 19.4 um2. This stands in
`signoff/pending` as the row test:extracted_dummy_area. m1d is held by the loop, so only its leakage
and capacitance are understated, and out has no dummy beside it.

## Faults

| fault | patch | caught by |
|---|---|---|
| amp_input_shrunk | the pair shrunk to 0.5/0.13 um in one finger in the cell description | output_resistance, 2.61 GOhm at ss_hot |
| cascode_length_cut | M2 drawn at half its length in the layout alone | lvs of ramp12_source |
| cascode_length_cut_everywhere | M2 at half its length in the cell description, so schematic and layout agree | amp_input_margin, -19.6 mV at ff_hot |
| switch_shorted | a Metal2 bar from the ramp pin to the vstart pin of ramp12_tswitch | lvs of ramp12_tswitch, ramp and vstart shorted |
| switch_shorted_in_ramp12 | the same bar, where the switch sits in the whole block | lvs of ramp12, vstart and ramp shorted |
| guard_ring_removed | the T-switch drawn without its ring | drc of ramp12_tswitch, LU.b at (1.385, 1.56) |
| guard_ring_removed_own_check | the same | `pacro rings`, "ring switch  not closed" |

The figures in the last column are from the CI run of commit 4d01512. `tests/test_faults.py` checks that every patch applies to the tree with no fuzz
and begins by saying that it is a deliberate test bug. Two patches on the cell description had stopped
applying once the antenna diode changed its imports, and signoff's fault check caught that in the CI
run of commit fc8eebf.

With M2 at half its length in schematic and layout, the output resistance stays above its limit at
every corner (6.02 GOhm at ff_hot and 7.75 GOhm at ss_hot, in runs outside CI on an earlier floor plan
of this layout, with the cap above the groups), so that row does not catch it. The shorter M2 needs less Vsg, which takes the room of the amplifier's input pair, and both
amp_input_margin and amp_headroom (34.7 mV at ff_hot in the same runs) fail.

## The whole block

ramp12 is drawn by `pacro/layout/ramp.py` from the same description as its schematic: the cell
ramp12_source as it stands alone, the reset block, and the bank of 17 cap_cmim units of 74.8 um over
both. The bank's units sit on a grid of 78 um, one unit side plus 3.2 um between the top plates. The
grid starts at the source's origin, and every slot that would touch the source's own plates (the
compensation cap over the array and its bands to the spines) stays empty. The first slot of the bottom
row that clears the source holds the reset block, with no unit over it, and a unit must sit above or
beside it. `bank_plan` tries every column count and keeps the one with the smallest bounding box, so a
design with another unit count or side gets its own grid. For ramp12 that is four columns and five
rows: the two bottom left slots lie over the compensation cap, the third holds the reset block, and
the other 17 hold the units.

| part | where | content |
|---|---|---|
| ramp12_source | bottom left, under the first two columns | as in the floor plan above |
| reset block | the third slot of the bottom row, 34 um right of the source | ramp12_tswitch and the follower in one ptap ring |
| bank | every other slot, over the source and beside the reset block | 17 MIM units, Metal5 plates on vss, top plates on the ramp |

The reset block (`pacro/layout/reset.py`) is drawn like the groups of the source: ramp12_tswitch at the
bottom, then the follower's NMOS load, its switches and the NMOS of its rst inverter in a ptap ring,
the tail, enable and inverter PMOS in an ntap ring on vdd, and the follower pair MFA and MFB,
interdigitated, in an ntap ring of its own on fcs, their common source and bulk. Each has a channel
over it and its nets run to Metal4 spines on the right. A ptap ring on vss closes around all of it and
its spines. The block lies more than 20 um from every ring of the amplifier.

The bottom plates of neighbouring units are joined by 10 um Metal5 straps, and the top plates by
10 um TopMetal1 straps. The Metal5 plates take vss through rows of Via4 on the source's vss spine,
which runs under the second column. The top plates take the ramp through a TopMetal1 strap from the
unit over the reset block down to a via stack on the top of the block's ramp spine. Under both cells,
Metal3 tracks join the source's pins to the reset block's, and the six ports are labelled on Metal4 at
the bottom edge: vdd, vss, iref, rst and ramp under the source's spines, vstart under the reset block's.
The ramp net measures 50.8 ohm from any unit to the drain of the T-switch on the extracted netlist.

ramp12 is 310.6 x 402.6 um, 125,042 um2, against 103,428 um2 for the 17 slots of the bank alone
(17 x 78 x 78 um) and 95,110 um2 for its MIM (signoff run outside CI on commit 39caf0b). The
stretch row area (at most 40,000 um2) is therefore missed by the bank alone.

signoff checks ramp12 in DRC and LVS and extracts it with `parasitics = "rc"`, and the ramp, whole,
node, reset, supply and switch benches run on that netlist at every corner. The rout, op and loop
benches run on the extraction of ramp12_source alone. Side by side with the schematic:

| row | limit | schematic, worst | extracted, worst |
|---|---|---|---|
| nonlinearity | at most 171 uV | 26.30 uV, ff_hot | 26.33 uV, ff_hot |
| slope | -20 to +20 % | +10.40 %, ff_cold | +10.19 %, ff_cold |
| output_resistance | at least 3 GOhm | 6.374 GOhm, ff_hot | 6.415 GOhm, ff_hot |
| output_resistance_mismatch (20 samples, tt) | at least 3 GOhm | 60.95 GOhm | 61.74 GOhm |
| reset | at most 171 uV | 10.67 uV, ss_hot | 32.85 uV, ss_hot |
| supply_current | at most 20 uA | 4.567 uA, ss_hot | 4.567 uA, ss_hot |
| full_scale_shift | at most 171 uV | 33.18 uV, ff_hot | 34.43 uV, ff_hot |
| reset_static_current | at most 10 nA | 5.14 nA, ff_hot | 6.83 nA, ff_hot |
| m1d_excursion | at most 25 mV | 6.21 mV, ss_hot | 5.63 mV, ss_hot |
| load_tail_headroom | at least 0 mV | 73.62 mV, ss_cold | 73.62 mV, ss_cold |
| phase_margin | at least 60 deg | 74.45 deg, ff_cold | 72.44 deg, ff_cold |
| amp_headroom | at least 50 mV | 59.21 mV, ff_hot | 59.26 mV, ff_hot |
| amp_input_margin | at least 0 mV | 8.86 mV, ff_hot | 8.91 mV, ff_hot |
| nonlinearity_stretch | at most 85 uV | 26.30 uV, ff_hot | 26.33 uV, ff_hot |
| node_resistance (stretch) | at least 3 GOhm | -5.22 GOhm, ff_hot | -4.97 GOhm, ff_hot |
| nonlinearity_after_whole_window (stretch) | none | 146.1 uV, ff_hot | 156.1 uV, ff_hot |
| noise | at most 51 uV | no bench yet | no bench yet |

The extracted column is from one `signoff run signoff/ramp12.toml` outside CI on the layout of commit
39caf0b. The schematic column of the ramp12 rows is from the CI run of commit 640d8f8, and that of the
rout, op and loop rows from `signoff sim signoff/ramp12.toml rout op loop --schematic` outside CI. The
reset row triples on the extraction and stays a fifth of its limit. The ramp's wiring adds only 51 ohm
to the 1 kOhm of the switch and the vstart source, so the slower tail is not the bank's discharge, and
we have not traced it further.

## Our own layout checks

CI runs two checks of our own on every GDS that `pacro layout` writes, besides the kit's DRC that
`signoff` runs. `pacro rules` measures LU.b at every point of the N+ Activ outside NWell and the
wide-line spacings of Metal1 to Metal5 and TopMetal2. `pacro rings` checks that the Activ of every guard
ring that the layout code names covers its whole frame. `pacro layout` names them in `NAME.rings.json`
beside each GDS: the switch ring of ramp12_tswitch, the unit ring of ramp12_cunit, the array,
cascode, logic, pullups, pair, pmos, mirror and shifters rings of ramp12_source, and in ramp12 these
with the rings of the reset block (follower_load, follower_bias, follower_pair and the reset ring
around them all). On the cells that CI built from
commit 71fc8e6 `pacro rules`, run outside CI, puts the farthest N+ 1.434 um from a tie in ramp12_source
and 1.207 um in ramp12_tswitch and finds no wide-line spacing broken. `pacro rings` found every ring
closed on the same cells drawn again by the layout code of commit 03bea1d.
The fault guard_ring_removed_own_check leaves the T-switch's ring out and expects `pacro rings` to say
"ring switch  not closed".

## What is not checked

The layout of ramp10_source (99.7 x 157.7 um) is drawn by the same code in the tests, which check its
array and extract nothing. It was clean in the kit's DRC and LVS in one run outside CI. The tests draw
the whole ramp12 from the sizing in `tests/cases/layout` and check its ports, bank, rings and wells, and
its bank plan for other unit counts, but nothing else is drawn whole: ramp10 and slow10 are sized and
not laid out. The kit's antenna deck runs in CI on ramp12 only, and its cells are parts of ramp12.
