# Testbenches of the ramp generator

The benches are plain ngspice decks that `pacro size` writes from the templates in `templates/benches/`
into `build/ramp12/benches/short/` and `build/ramp12/benches/full/`, with the reference current of the
sizing and the timing, levels and load of the design file. signoff runs them at every corner, on the
schematic until a cell is drawn and on the extracted netlist after that. `signoff/ramp12.toml` picks the
short form through its `form` variable, and the datasheet's full form is run with

```
signoff sim signoff/ramp12.toml ramp whole rout node reset supply op loop switch -D form=full
```

No bench starts from `.ic`. Every bench that uses `vstart` drives it from a source at 0.065 V through
200 Ohm, and the reset is measured against that source, the unloaded level. The reference current comes
from an ideal source, and the 16 comparator stand-ins (ramp12_loadstage, an NMOS and a PMOS pair with a
tail each) sit on a supply of their own, with their tails biased from diodes of the tail size.

| bench | cell | what it does | figures |
|---|---|---|---|
| ramp | ramp12 | a gain calibration that ends its own window, then the conversion that is read, ended at the calibrated count and followed by a reset, once for each of the four load patterns; pacro.ramp.measure fits a least-squares line to the second ramp from 0.10 to 0.80 V | inl_uv, slope_error_pct, fullscale_shift_uv, tail_headroom_mv, m1d_excursion_mv, end_level_v, and each per pattern; latest_count, end_count |
| whole | ramp12 | two conversions of a whole 5632-count window after a 2 us reset each, once for each load pattern, and the same fit on the second ramp | inl_uv and each per pattern |
| rout | ramp12_source | output held at 15 levels from 0.10 to 0.80 V, Rout from the real part of the output admittance at 1 mHz | rout_min_gohm; per level current_ua, m1_drop_mv, rout_gohm |
| node | ramp12 | rst low, the ramp held at 15 levels with the 16 stages on the spread pattern, the resistance of the whole node as for rout | rnode_min_gohm, rnode_gohm per level |
| reset | ramp12 | one whole window, then rst asserted for 4 us; the ramp is read against the unloaded `vstart` 2 us after rst rises, and the current in `vstart` is averaged over the last 0.2 us | settle_uv, peak_ma, charge_pc, end_level_v, static_na |
| supply | ramp12 | mean current from vdd over one whole window and over the reset after it | idd_ua (the larger), idd_charge_ua, idd_reset_ua |
| op | ramp12_source | operating point with the output at 0.10 and 0.80 V, at the highest end level of a calibrated window, and once more in reset | input_margin_mv, headroom_mv per level, input_margin_end_mv, headroom_end_mv, source_idd_ua |
| loop | ramp12_source | loop gain of the regulation from two AC runs with currents injected into m1d and into the gate of M2 | phase_margin_deg, crossover_khz, loop_gain_db per level |
| switch | ramp12_tswitch | Ron between ramp and vstart with rst asserted, and the off resistance of the ramp side with the middle node held at the ramp level; then a copy of the follower drives the middle node from an ideal ramp after a reset, and its error at each level is held against its DC error | ron_kohm, roff_gohm (least of 15 levels); follow_error_v and follow_dc_error_v per level (follow_level_v), follow_shift_uv (their largest difference) at follow_shift_level_v |

The two forms differ only in counts.

| count | short | full |
|---|---|---|
| transient steps in one window (largest step) | 2816 (100 ns) | 11264 (25 ns) |
| levels across the span (rout, node, switch) | 15 | 71 |
| levels of the op and loop benches | 2 | 15 |
| AC points per decade (loop) | 20 | 100 |
| reset samples printed | none | 40 |

The reset bench also forces a time point every 10 ns through the reset it measures, in both forms,
because at the window's largest step the trapezoidal steps read the residual of a linear discharge 10%
low (a test with an RC stand-in found this). At tt the short form's residual of the third pattern agrees
with a run at a 25 ns step and with runs at `reltol` of 1e-3 and 1e-5 within 0.4 uV, and the reset
figures at tt, ss_hot and ff_hot are the same to 0.01 uV at `reltol=1e-5` (runs outside CI, on the
netlists of this step).

## How the figures are read

The converter ends every window at the count of its last gain calibration, so that the ramp stops a
little above the span and the source stays in regulation. The ramp bench does the same. Its first run
holds every stand-in at the test input (0.78 V) for a whole window and measures when the ramp passes the
test input plus three sigma of the offset of the pair that is active there, the latest crossing that a
channel can have. For ramp12 that pair is the NMOS pair, whose sigma is 12.4 mV in the sizing, so the
level is 0.817 V. The raw count X_max of that crossing, counted from the fall of `rst`, gives the end of
later windows as N_end = ceil(X_max (0.81 - vstart) / (0.78 - vstart)), capped at 5632 counts, where
0.81 V is `span_high` plus `margins.window_end_mv` of the design file. The computation is
`pacro.ramp.window`, which writes the control lines of the deck too, so the bench and the converter
model share it. The bench prints X_max and N_end as latest_count and end_count. Each load pattern then
runs a calibration whose window ends at X_max, a reset in which the stand-ins move from the test input
to the levels of the pattern, the conversion that is read with `rst` asserted at N_end, and one more
reset. The runs restart from the deck with `alterparam` and `reset`, so no run starts from `.ic`.

The ramp bench writes one raw file per load pattern. The second ramp starts where `rst` falls for the
second time, and the fit runs on 4001 equal time steps between its crossings of 0.10 and 0.80 V. The
slope error is the fitted slope against 3.418 V/ms. The end level is the ramp where `rst` rises to end
that window. The m1d excursion is the largest distance of the drain of M1 (read as
`v(xdut.xsource.m1d)`) from its level where the second ramp crosses 0.10 V, from the fall of `rst` that
starts it through the whole reset after its window. In the rc netlist of ramp12_source (CI run of
bd5539f) one piece of that net keeps the name m1d and the others are named m1d__*, and the op bench's
copies read that piece. The ramp bench runs on the schematic of ramp12 until ramp12 is drawn. The op
bench reads the amplifier once more with the output at the highest level at which a calibrated window
can end, rounded up to 10 mV (0.85 V for ramp12), and prints it without a limit. The whole bench runs the conversions as before the window change, two whole
windows per pattern, and reads its second ramp the same way. The full-scale crossing of a pattern is the time
from the start of its ramp to 0.80 V, and the shift is the spread of those times over the four patterns
times the mean fitted slope. For every stage the bench reads, as the ramp crosses that stage's level,
the tail Vds less Vdsat of both pairs, keeps the better one (the pair that switches there), and the row
takes the least over stages and patterns.

The loop bench cannot open the loop inside a cell of its own, so it reads the loop gain from two
closed-loop AC runs. A current injected into m1d gives the amplifier's gain from m1d to the gate of M2,
because the amplifier's input is a gate and nothing else reaches the gate of M2. A current injected
into the gate of M2 gives the gain back from that gate to m1d, because the only other path into m1d is
the gate of the amplifier's input. Their product, with the sign of negative feedback, is the loop gain,
and the phase margin is 180 degrees plus its phase where its magnitude falls through 1. A test holds
this against the analytic margin of a two-pole stand-in.

The op bench reads the input margin as the Vsd of the pair's output device (its common source less the
gate of M2) less 4 Ut and 50 mV, so its row's limit is 0 mV. The headroom is read on the drain-end unit
of every series column, which is the unit that leaves saturation first. An extracted netlist numbers
its devices afresh, so the bench cannot probe the amplifier's devices by name. It holds a copy of each
amplifier device group instead, at the sizes of the cell description and with its own series units,
whose four terminals follow the cell's nodes through E sources of gain 1. The copy sits at the same
bias, its current flows in the E sources and not in the cell, and its Vds and Vdsat are read. On the
schematic the copies read the same headroom and input margin as direct probes, within 1 uV at tt,
ss_cold and ff_hot (runs outside CI, on the netlists of the sizing before the layout of the source).
The bench also reads the current from vdd at each level and once more with `rst` asserted, where the
twin takes the charging current, and prints the larger as source_idd_ua, the stretch row
source_supply_current.

The switch bench runs on the extracted ramp12_tswitch alone, which holds no follower, and it cannot
place ramp12 without a second copy of the switch in the deck. It holds its own copy of the follower
instead, written from the cell description as a subcircuit of the bench with every transistor of
ramp12 at its drawn size, the hold switch, the source switch and its inverter included, and with the
follower's tail biased from a copy of
the whole reference on an ideal `iref`. One copy drives a third instance of the switch. `rst` is
asserted for the 2 us of the reset and falls, and an ideal ramp leaves `vstart` at 3.418 V/ms once `rst`
is low. The bench reads v(ramp) - v(mid) as the ramp passes each of the 15 levels (71 in the full form)
and compares it with the DC error of a second copy, held at the same level with `rst` low. The figure
follow_shift_uv is their largest difference, and follow_shift_level_v is where it occurs. The whole
reference holds about 70% of the gate area on `iref` in the block, so the kick that the follower's tail
gives its gate as `rst` falls settles much as it does there. With one column of the reference alone (a
twentieth of the area, at a twentieth of `iref`) the bench read 94 uV at 0.10 V at ff_hot, against 24 uV
with the whole reference. The short form agrees within 2 uV with runs at a 10 ns step and at `reltol`
of 1e-5 at ss_cold and ff_hot. These three comparisons are runs outside CI on the short deck of commit
f9b11cf and the extracted switch.

## Results on the extracted netlist

These are the figures of one `signoff run signoff/ramp12.toml` outside CI on the layout of commit
39caf0b, with the ramp, whole, node, reset, supply and switch benches on the rc extraction of the whole
ramp12 and the rout, op and loop benches on that of ramp12_source. The rows with two levels give the
worse of 0.10 and 0.80 V. Every binding row but noise is met, and the verdict is SIGNOFF OPEN on the
noise row alone once the rows that this run met are off the pending list.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nonlinearity (uV) | 171 | 12.47 | 17.42 | 18.84 | 15.02 | 26.3 |
| slope (%) | ±20 | -0.359 | -9.04 | -9.47 | +10.19 | +8.77 |
| output_resistance (GOhm) | 3 | 66.3 | 67.5 | 7.55 | 72.1 | 6.41 |
| reset (uV) | 171 | 1.27 | 5.29 | 32.9 | 1.22 | 5.43 |
| supply_current (uA) | 20 | 4.45 | 4.51 | 4.57 | 4.33 | 4.46 |
| full_scale_shift (uV) | 171 | 20.2 | 12.45 | 16.44 | 27.5 | 34.4 |
| reset_static_current (nA) | 10 | 2.26 | 0.0156 | 1.03 | 1.50 | 6.83 |
| m1d_excursion (mV) | 25 | 4.11 | 3.64 | 5.63 | 3.78 | 5.42 |
| phase_margin (deg) | 60 | 75.5 | 75.5 | 78.1 | 72.4 | 76.0 |
| amp_headroom (mV) | 50 | 99.6 | 63.9 | 148.1 | 79.4 | 59.3 |
| amp_input_margin (mV) | 0 | 211.4 | 337.7 | 138.7 | 216.6 | 8.91 |
| load_tail_headroom (mV) | 0 | 146.5 | 73.6 | 133.8 | 172.7 | 230.5 |
| node_resistance (GOhm, stretch) | 3 | 17.04 | 32.2 | 6.63 | 11.22 | -4.97 |
| nonlinearity_after_whole_window (uV, no limit) |  | 17.49 | 17.90 | 21.6 | 65.0 | 156.1 |

The 20 mismatch samples of the rout bench at tt give 61.7 to 72.3 GOhm. Against the schematic below,
the extraction raises the nonlinearity by 1.7 to 5.9 uV at tt, ss_cold, ss_hot and ff_cold and leaves
ff_hot at 26.3 uV, triples the reset figure at ss_hot (32.9 uV) and adds a third to the static current of the
reset at ff_hot (6.83 nA). The m1d excursion is held to its schematic figures only because the layout
keeps g2 and gt short (document Layout of the ramp generator). The slope moves by less than 0.4 points.

## Results on the schematic

These are the figures of the signoff run in CI on a clean clone of commit 71fc8e6 (eight cores), with
every bench on the schematic except the switch bench, which runs on the extracted ramp12_tswitch, and
the sizing of the amplifier search of that commit (pair 1.5 times wider than the least in weak
inversion and tail 1.5 times longer, 286 nA a side). The rows with two levels give the worse of 0.10 and
0.80 V. The verdict was SIGNOFF OPEN, because ramp12 was not drawn then and the noise bench is not built.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nonlinearity (uV) | 171 | 8.30 | 15.7 | 14.4 | 9.15 | 26.3 |
| slope (%) | ±20 | -0.17 | -8.87 | -9.31 | +10.40 | +8.93 |
| output_resistance (GOhm) | 3 | 66.3 | 67.5 | 7.55 | 72.1 | 6.41 |
| reset (uV) | 171 | 1.04 | 1.03 | 10.7 | 0.01 | 3.07 |
| supply_current (uA) | 20 | 4.45 | 4.51 | 4.57 | 4.33 | 4.46 |
| full_scale_shift (uV) | 171 | 20.7 | 12.7 | 16.9 | 23.8 | 33.2 |
| reset_static_current (nA) | 10 | 1.78 | 0.011 | 0.98 | 0.0715 | 5.14 |
| m1d_excursion (mV) | 25 | 4.69 | 4.10 | 6.21 | 4.57 | 5.89 |
| phase_margin (deg) | 60 | 73.7 | 73.8 | 76.5 | 70.4 | 74.1 |
| amp_headroom (mV) | 50 | 99.6 | 63.9 | 148.1 | 79.3 | 59.3 |
| amp_input_margin (mV) | 0 | 211.4 | 337.8 | 138.7 | 216.7 | 8.95 |
| load_tail_headroom (mV) | 0 | 146.5 | 73.6 | 133.8 | 172.7 | 230.5 |
| node_resistance (GOhm, stretch) | 3 | 15.9 | 31.4 | 6.57 | 10.3 | -5.22 |
| nonlinearity_after_whole_window (uV, no limit) |  | 8.67 | 16.7 | 14.3 | 57.2 | 146.1 |

The 20 mismatch samples of the rout bench at tt give 58.4 to 71.8 GOhm. The amplifier's input margin at
ff_hot is 8.95 mV over its 50 mV, the least figure of the amplifier, and the sizing predicted 12.5 mV
(document Sizing the ramp generator).

The runs below are kept for the record.

These are the figures of the signoff run in CI on commit 8b569c2 (two cores, clean clone), with every
bench on the schematic except the switch bench, which runs on the extracted ramp12_tswitch.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nonlinearity (uV) | 171 | 9.5 | 16.7 | 15.5 | 57.3 | 158.2 |
| slope (%) | ±20 | -0.02 | -8.79 | -8.85 | +10.64 | +9.56 |
| output_resistance (GOhm) | 3 | 42.9 | 48.3 | 5.13 | 52.2 | 5.06 |
| reset (uV) | 171 | 0.31 | 0.82 | 8.85 | 0.19 | 80.3 |
| supply_current (uA) | 20 | 4.33 | 4.34 | 4.43 | 4.24 | 4.37 |
| node_resistance (GOhm, stretch) | 3 | 14.1 | 26.5 | 4.66 | 9.80 | -5.28 |
| phase_margin (deg) | 60 | 79.9 | 79.4 | 82.1 | 77.2 | 80.6 |
| amp_headroom (mV) | 50 | 100.7 | 70.3 | 146.4 | 83.7 | 82.7 |
| amp_input_margin (mV) | 0 | 227.7 | 345.8 | 163.4 | 225.4 | 34.4 |
| full_scale_shift (uV) | 171 | 19.4 | 14.8 | 20.7 | 25.5 | 35.8 |
| load_tail_headroom (mV) | 0 | 146.5 | 73.6 | 133.8 | 172.7 | 230.5 |
| switch Ron (kOhm, extracted) | | 0.633 | 0.630 | 0.803 | 0.561 | 0.730 |
| switch off resistance (GOhm, extracted) | | 43.2 | 4526 | 3.64 | 300.6 | 0.092 |

The 20 mismatch samples of the rout bench at tt give 37.7 to 46.2 GOhm. The reset moves 130 to 136 pC
out of `vstart` with a peak of 0.28 to 0.40 mA, and the window ends at 0.94 V at the ss corners, 1.03 V
at tt and 1.10 to 1.12 V at the ff corners. Every binding row and every own row is met at every
corner. The stretch row of 85 uV is missed at ff_hot, and node_resistance at ff_hot.

After the repair of step 3a (the amplifier computed from the tables, M2 at 0.75 um, a 143 pF bank) the
same benches were run once outside CI with `signoff run signoff/ramp12.toml` on eight cores, on the
sizing of commit a2d03df, with the ramp bench at abstol 1e-14, chgtol 1e-16 and Gear integration (without
them it stopped at ff_cold where `rst` falls after the first window). The verdict stayed SIGNOFF OPEN
with every binding row and own row met on the schematic:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nonlinearity (uV) | 171 | 8.7 | 16.8 | 14.3 | 51.2 | 145.8 |
| slope (%) | ±20 | -0.05 | -8.82 | -8.87 | +10.59 | +9.56 |
| output_resistance (GOhm) | 3 | 62.6 | 63.7 | 7.66 | 66.1 | 6.54 |
| reset (uV) | 171 | 0.27 | 1.02 | 7.24 | 0.19 | 80.3 |
| supply_current (uA) | 20 | 4.47 | 4.53 | 4.59 | 4.35 | 4.48 |
| phase_margin (deg) | 60 | 78.9 | 78.6 | 80.9 | 76.2 | 79.2 |
| amp_headroom (mV) | 50 | 97.1 | 63.4 | 144.8 | 77.1 | 63.6 |
| amp_input_margin (mV) | 0 | 214.1 | 338.4 | 142.0 | 219.0 | 13.7 |
| load_tail_headroom (mV) | 0 | 146.5 | 73.6 | 133.8 | 172.7 | 230.5 |

The full-scale shift is at most 35.2 uV (ff_hot), the 20 mismatch samples give 57.6 to 63.7 GOhm, and
node_resistance still reads -5.32 GOhm at ff_hot.

The follower part of the switch bench, run outside CI with `signoff sim signoff/ramp12.toml switch` on
commit fbb89fd (short form, extracted ramp12_tswitch), gives the follower's DC error at the ends of the
span and the largest difference of its error after a reset from that DC error:

| corner | DC error at 0.10 V (mV) | DC error at 0.80 V (mV) | largest difference (uV) | at (V) | difference at 0.10 V (uV) |
|---|---|---|---|---|---|
| tt | -2.27 | 13.79 | 19.3 | 0.80 | 5.7 |
| ss_cold | -3.94 | 10.13 | 73.3 | 0.80 | 5.7 |
| ss_hot | -1.38 | 20.53 | 21.4 | 0.15 | 20.8 |
| ff_cold | -2.19 | 11.22 | 13.7 | 0.80 | 6.0 |
| ff_hot | 10.77 | 37.69 | 21.4 | 0.20 | 15.9 |

The middle node follows the ramp within its DC error once the ramp reaches 0.10 V, to 22 uV or better up
to 0.70 V at every corner. At ss_cold the difference grows to 73 uV at 0.80 V. The sizing's tables put the
follower's tail out of saturation above 0.64 V there, so its current and bandwidth fall and the middle
node lags the ramp. On commit 60efeb6, before the source switch, the same run read 19.8, 75.1, 19.7,
12.9 and 23.7 uV, and the DC error at 0.10 V at ff_hot was 10.84 mV. The source switch's drop of
0.40 mV there lowers that error by 0.07 mV (0.65%), close to the 0.46% that the sizing rule of the switch
expects (document Sizing the ramp generator, step 11). On commit f9b11cf the full form gave the same
largest differences as the short form within 1.8 uV.

## What the benches found

**Recovery at the fast corners.** At ff_hot the residual of every pattern is 154 to 158 uV, and almost
all of it sits in the first 30 us of the ramp, which runs 0.5% fast there and settles over some tens of
microseconds. At the fast corners the ramp passes about 0.9 V before the window closes, M2 runs out of
room, the amplifier's output goes to its rail (15 mV) and m1d rises with the ramp to 1.10 V, so M1
leaves saturation. When `rst` rises, the steering twin takes the amplifier's railed output, is driven
hard on and pulls m1d down to 0.59 V. The shared gate of M1 and its reference (`iref`) is kicked by
these swings by up to 4 mV and settles through the reference diode, whose time constant is several
microseconds by an estimate from the gate areas (some 20,000 um2 on that net). In a run outside CI on
the netlists of commit b240c47, with the window cut to 215 us at ff_hot so that the ramp ends at
0.87 V with the source still in regulation, the residual is 25.6 uV, and m1d stays within 12 mV of its
level through the reset. In two more such runs, tying the gate of the follower's tail or of the
amplifier's tail to a separate ideal bias changed the figure by less than 3%. The plan's budget holds
30 uV for the recovery, which the sizing cannot predict. The plan was then changed so that every window
ends at the calibrated count, near 0.85 V, where the source is still in regulation. The ramp bench now
reads its ramp that way, and the worst residual at ff_hot fell from 144.8 to 25.4 uV with m1d held
within 6.1 mV at every corner (the table above). The whole bench keeps the old sequence for the
datasheet, and its figure at ff_hot is unchanged at 144.8 uV. Such a ramp follows only a calibration
that was cut short, and the converter discards it.

**Offset of the reset at the hot corners.** With `rst` asserted the follower's tail is switched off,
but with its sources on vss its NMOS load (10/4 um) still sank 140 nA from the middle node at ff_hot
(29 nA at ss_hot), its subthreshold current at a Vgs of 0 V, with its gate held at vss by the hold
switch. That current came from `vstart` through 200 Ohm and the vstart-side switch, so the ramp settled
77 uV below the unloaded level at ff_hot. The load's sources now sit on fls, which the source switch
leaves open while `rst` is asserted, and the hold switch ties the load's gate to fls (document Sizing the
ramp generator, section The circuit). settle_uv alone cannot tell such an offset from the tail of the
discharge, so the reset bench holds `rst` asserted 2 us longer and prints the static current in `vstart`
as static_na. The table gives three forms of the block: the load on vss (the cells of commit 60efeb6 with
the reset bench of commit fbb89fd, whose settle_uv is that of 60efeb6's own bench), the source switch of
commit fbb89fd, and that commit with the hold switch's source moved to vss, a form that is not committed.
Each was run outside CI with `signoff sim signoff/ramp12.toml reset --schematic`.

| form | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| load on vss | settle_uv | 1.03 | 1.02 | 7.03 | 0.04 | 77.06 |
| | static_na | 2.38 | 0.005 | 28.8 | 0.026 | 139.7 |
| source switch, hold to fls | settle_uv | 1.04 | 1.03 | 10.67 | 0.01 | 3.07 |
| | static_na | 1.78 | 0.011 | 0.98 | 0.071 | 5.14 |
| source switch, hold to vss | settle_uv | 0.40 | 1.01 | 1.61 | 0.08 | 38.34 |
| | static_na | 1.14 | 0.010 | 14.2 | 0.16 | 69.7 |

With the hold to fls, what is left at ff_hot is 5.1 nA that the block pushes into `vstart`, 3.9 nA of it
through MFB from the follower's tail, which is off, so the ramp settles 2.9 uV above the unloaded level.
With the hold to vss and the source switch off, MFLA conducts backwards from fls into its gate, and the
load still draws 70 nA. At ss_hot settle_uv rises from 7.0 to 10.7 uV, because the load's pull no longer
offsets the tail of the discharge itself, which is 10.7 uV at the 2 us read and 0.6 uV a microsecond
later (the sizing predicts 9.7 uV for it). During the reset the fall of the middle node couples fls
below vss, down to -74 mV at ff_cold and -46 mV at tt. The new devices add 7.9 nA to the supply current
in the reset and 3.6 nA during the ramp at ff_hot. These last figures, and the currents through MFB,
come from the same decks of fbb89fd and 60efeb6 run outside CI with the nodes and currents of the
follower saved. In the tests' follower deck (document Sizing the ramp generator, section Checked in
ngspice), the source switch brings fls within 0.24 mV of vss 1 ns after `rst` falls.

**Node resistance at ff_hot.** With `rst` low the node reads -2.5 to -5.3 GOhm from 0.10 to 0.20 V
and 2.6 to 7.9 GOhm above. The follower holds the middle node with a gain of 0.875 at 0.10 V and an
offset, so the ramp-side switch carries an off current whose source is the middle node. That current
falls as the middle node rises with the ramp, which reads as a negative conductance at the low end.
Its share is inside the nonlinearity figures above.

**Output resistance.** In the CI run of bd5539f the sizing's Rout was 25 to 26% low at 0.70 to 0.80 V
at tt and ff_cold, and up to 2.4 times too high at 0.10 to 0.20 V at ss_cold and ff_cold (197 against
87.6 GOhm at 0.10 V at ss_cold, 203 against 84.2 GOhm at ff_cold). It missed two terms (document Sizing
the ramp generator, section Output resistance). The loop gain came out 30% low, because the output
conductance of the amplifier's mirror, a stack of two 10 um units, was taken from one 10 um device of its
W/L. M2's avalanche and gate-drain current were counted as channel conductance, which the loop
multiplies, although they leave the output for the well and for the gate of M2. At 0.10 V at ff_cold
they carry 72% of the output current. With both terms in the sizing, a run outside CI of `make size`,
`make layout` and `signoff run signoff/ramp12.toml` on commit 2ec840e, read by `python3 -m pacro
predict`, gave the figures below on the extracted netlist. The earlier figures come from
`signoff sim signoff/ramp12.toml rout` on the netlists and layout of bd5539f, which reads the same as the
CI run. The least Rout is at 0.80 V in every case.

| corner | least Rout, earlier prediction | rout bench | difference | prediction now | rout bench | difference |
|---|---|---|---|---|---|---|
| tt | 47.1 GOhm | 63.3 GOhm | -25.5% | 65.9 GOhm | 63.2 GOhm | +4.2% |
| ss_cold | 48.2 GOhm | 63.7 GOhm | -24.4% | 72.0 GOhm | 63.7 GOhm | +13.1% |
| ss_hot | 7.04 GOhm | 7.45 GOhm | -5.4% | 7.82 GOhm | 7.44 GOhm | +5.1% |
| ff_cold | 50.0 GOhm | 67.6 GOhm | -26.0% | 70.8 GOhm | 67.6 GOhm | +4.8% |
| ff_hot | 6.25 GOhm | 6.38 GOhm | -2.1% | 6.62 GOhm | 6.38 GOhm | +3.8% |

| level (V) | tt, predicted (GOhm) | rout bench | difference | ff_cold, predicted (GOhm) | rout bench | difference |
|---|---|---|---|---|---|---|
| 0.10 | 294.3 | 294.1 | +0.1% | 82.74 | 84.17 | -1.7% |
| 0.15 | 286.0 | 283.5 | +0.9% | 108.4 | 110.0 | -1.5% |
| 0.20 | 275.5 | 271.4 | +1.5% | 136.6 | 138.0 | -1.0% |
| 0.25 | 264.5 | 258.1 | +2.5% | 162.2 | 162.8 | -0.3% |
| 0.30 | 251.2 | 243.8 | +3.0% | 179.7 | 178.8 | +0.5% |
| 0.35 | 236.5 | 228.7 | +3.4% | 186.7 | 183.9 | +1.5% |
| 0.40 | 220.7 | 212.6 | +3.8% | 185.2 | 180.1 | +2.9% |
| 0.45 | 201.5 | 195.1 | +3.3% | 176.4 | 170.5 | +3.4% |
| 0.50 | 180.8 | 174.6 | +3.6% | 162.3 | 157.5 | +3.1% |
| 0.55 | 163.0 | 157.7 | +3.4% | 143.8 | 140.0 | +2.7% |
| 0.60 | 146.3 | 141.0 | +3.7% | 128.1 | 124.0 | +3.3% |
| 0.65 | 127.5 | 123.1 | +3.6% | 115.6 | 112.3 | +2.9% |
| 0.70 | 108.4 | 104.5 | +3.8% | 101.6 | 97.73 | +3.9% |
| 0.75 | 88.11 | 84.75 | +4.0% | 86.65 | 83.03 | +4.4% |
| 0.80 | 65.91 | 63.24 | +4.2% | 70.79 | 67.55 | +4.8% |

Every level at every corner now lies within 14% of the bench. The most is at ss_cold from 0.55 to
0.80 V, where the gds of M1 from the sizing's column runs is about 9% under its figure in the circuit. No
Rout case is off by more than 25%, so no `predict:` row of Rout is needed.

## Predictions against the benches

`pacro predict` reads `build/ramp12/sizing.json` and the run folders of the last signoff run, and runs
its own .noise of ramp12_source at mid-span at every corner for the noise shares (every noise source of
every device is kept, and M1, the reference and the rest are summed apart). It prints the tables below
in full, and with `--check` it fails when a case more than 25% off has no `predict:` row in
`signoff/pending` or a row names a case that is no longer off. `--pending` rewrites those rows. The slope
error is held in percentage points (5 points) because it is near zero at tt. The sizing's nonlinearity is
its margin figure, bow, switch leakage and load steps as predicted plus the 30 uV recovery share.
The table below is from the same CI run, each cell predicted against simulated.

| corner | Rout min, predicted / ngspice (GOhm) | I1 (uA) | input margin (mV) | headroom (mV) | phase margin (deg) | supply charge / reset (uA) | nonlinearity (uV) |
|---|---|---|---|---|---|---|---|
| tt | 44.5 / 42.9 | 0.482 / 0.482 | 277 / 278 | 118 / 101 | 79.0 / 79.9 | 4.63 / 4.33, 3.63 / 3.67 | 42.1 / 9.5 |
| ss_cold | 52.2 / 48.3 | 0.478 / 0.483 | 397 / 396 | 83 / 70 | 79.0 / 79.4 | 4.65 / 4.34, 3.65 / 3.68 | 44.5 / 16.7 |
| ss_hot | 5.22 / 5.13 | 0.485 / 0.483 | 218 / 213 | 166 / 146 | 81.0 / 82.1 | 4.63 / 4.43, 3.63 / 3.68 | 48.5 / 15.5 |
| ff_cold | 53.6 / 52.2 | 0.480 / 0.480 | 274 / 275 | 97 / 84 | 76.0 / 77.2 | 4.62 / 4.24, 3.62 / 3.81 | 41.8 / 57.3 |
| ff_hot | 5.18 / 5.06 | 0.486 / 0.475 | 87 / 84 | 85 / 83 | 78.6 / 80.6 | 4.62 / 4.37, 3.62 / 3.91 | 59.1 / 158.2 |

The noise shares of M1, the reference and the amplifier land within 7% of the .noise runs at every
corner. The cases off by more than 25% are Rout at 0.10 to 0.20 V at ss_cold and ff_cold, the
nonlinearity at every corner, and the reset settling at ff_cold (0.13 against 0.19 uV, figures that the
bench prints to 0.01 uV), each a `predict:` row in `signoff/pending`. In the run of 2ec840e above, the
cases off are the nonlinearity at every corner and the reset settling at ss_hot (9.7 against 7.41 uV)
and ff_cold (0.13 against 0.19 uV).

## Tests

tests/test_measure.py holds the read-out of the ramp and loop benches against hand figures: a parabola
whose best-fit residual is a T²/6, a ramp with a known slope step for the full-scale shift, a two-pole
loop for the phase margin, cases just past each limit and garbled or missing raw files.
tests/test_benches.py runs the generated decks on stand-in cells of known behaviour (a resistor for the
rout and node benches, ideal switches for the switch and reset benches, known currents for the supply
bench and a two-pole loop for the loop bench). The follower part of the switch bench runs once with an
ideal follower of known gain and offset, to which the transient adds a drift (largest difference at
0.80 V) or a decaying kick of the other sign (largest difference at 0.10 V), and once with a follower of
kit devices drawn by the cell code, whose printed errors must give the printed largest difference.
tests/test_predict.py holds the comparison, the pending rows and a .noise read-out of a resistor against
4kT/R.
