# Sizing the ramp generator

ramp12 charges a grounded bank of cap_cmim units with a PMOS regulated-cascode source, from `vstart`
(0.065 V) through the span of 0.10 to 0.80 V, and a T-switch of two sg13_lv_nmos discharges it while
`rst` is asserted. `pacro size designs/ramp12/design.toml` turns the design file and the gm/ID tables
into every device size, predicts the figures of the specification at every corner, refuses a design
that breaks a margin of the plan, and writes the xschem schematics and netlists of the block. It takes
about two minutes on eight cores and writes into `build/ramp12`.

| port | function |
|---|---|
| vdd | 1.2 V supply. The rows are met at 1.2 V. With the supply 10% low the source leaves regulation near the top of the span at the hot corners, where output_resistance fails (and m1d_excursion at ff_hot). |
| vss | ground, also the substrate |
| iref | reference current drawn out of the block, 1.987 uA in the sizing below |
| vstart | reset level, 0.065 V through at most 200 Ohm |
| rst | reset, active high |
| ramp | the ramp, top plate of the bank |

## The circuit

The block has three cells. ramp12_source holds the charging source, ramp12_tswitch the two devices of
the reset T-switch, and ramp12 places both and adds the follower and the bank.

In ramp12_source, M1 is a series-parallel array of 10 um long PMOS units, and its reference device is
the same unit array with four times as many columns. The reference is diode connected on `iref`, so
its gate is the gate of every PMOS current source in the block. M2 is the cascode, 1 um wide in two
fingers with the output on the shared inner drain, so that only one small p+ junction leaks into the
ramp.

The amplifier that regulates M2 holds the drain of M1 (m1d) at the level of vref, which a replica
branch makes. The replica branch is one column of M1 (so it has M1's current density and the same drop),
a PMOS follower whose gate is on `iref` and whose source is vref, and an NMOS diode that takes the
replica current and biases every NMOS sink of the block. The drop across M1 is then the Vsg of the
reference less the Vsg of the follower, and it tracks M1's own vdsat over the corners (148 to 227 mV).

The amplifier cannot take m1d directly on an NMOS pair. Its common source would sit above the gate of
M2, which it has to drive to 0.52 to 0.64 V. We shift m1d and vref down by two NMOS source followers
(long and narrow, so about half a volt) and compare them with a PMOS pair whose tail comes from `iref`.
The pair's output-side device drives the gate of M2 and is loaded by an NMOS mirror, and a cap_cmim on
the gate of M2 sets the loop's dominant pole. When m1d rises, the shifted level rises, the output-side
PMOS takes less current, and the mirror pulls the gate of M2 down, so M2 takes more current and m1d
falls again.

The amplifier's output (ga) reaches the gate of M2 through an NMOS pass device that is on during the
ramp. During reset a second pass device hands ga to the gate of the steering twin, a copy of M2 whose
drain is on vss, while a PMOS pulls the gate of M2 to vdd. The loop then keeps m1d regulated through
the whole reset, and only the device that carries M1's current changes. This matters because M1 is a
stack with some 25 pF of gate under it. An earlier form of the sizing switched the twin hard on into
vref, m1d moved by up to 117 mV, and M1 took about 5 us to settle after `rst` fell, which left 133 to
142 uV of nonlinearity at the start of the ramp in ngspice. During the ramp the twin's gate is pulled to
vdd, so it is off with its source on m1d and its drain on vss, two nodes that do not move, and its
leakage is constant.

In ramp12 the ramp-side switch has the ramp on its shared inner drain. While the ramp charges, a
5-transistor follower with a PMOS pair (in its own n-well) drives the middle node to the ramp, so the
ramp-side switch has almost no voltage across it. A PMOS switch in the follower's tail (MFE) turns it off
while `rst` is asserted, so the follower cannot push current into `vstart` during the reset.

The sources of the follower's NMOS load (MFLA, the diode, and MFLB, both 10/4 um) share a node of their
own, fls. While the ramp charges, an NMOS source switch (MFS, 2/0.13 um) ties fls to vss. Its gate is
driven by an inverter of `rst` (MFIP and MFIN, 0.5/0.13 um each), so it is off while `rst` is asserted,
and the hold switch (MFH, 0.5/0.13 um) then ties the load's gate (fa) to fls. Both load devices then sit
at a Vgs of 0 V with only the off source switch below them, and the load no longer draws current from
the middle node during the reset.

The source switch removes the offset of the reset at the hot corners. With its sources on vss and its
gate held at vss, the load's output device sank 140 nA from the middle node at ff_hot, its subthreshold
current at a Vgs of 0 V (the tables give the same for a 10/4 um device with 65 mV across it). `vstart`
supplied it through its 200 Ohm and the vstart-side switch, so the reset settled 77 uV below the
unloaded level. Note that the hold switch must go to fls and not to vss. With fa held at vss and the
source switch off, MFLA conducts backwards from fls into fa, and the load still draws 70 nA from the
middle node at ff_hot (38 uV). The hold switch is kept rather than left out, so that fa is never left
floating (document Testbenches of the ramp generator, section What the benches found).

Only `iref` charges the gates of M1 and of the reference, so after vdd and `iref` are applied the bias
needs some tens of microseconds to settle. A conversion started 20 us after power-up fails the
nonlinearity row, and the first gain calibration must wait until the bias has settled. Every bench
starts from the operating point, so none of them shows this.

## How the sizes are found

Every lookup is from the gm/ID tables (doc/tables.md). A stack of 10 um units is looked up as one 10 um
device of the same W/L, because a long channel scales with W/L alone. Its gate capacitance is then
series² times larger and its flicker density series² times smaller. The tests hold a 4 x 2 stack of
2/10 um units against ngspice, within 2% in current and gm.

1. **M1's current density.** M1 must stay in saturation with about 0.18 V across it
   (`source.m1_drop`). We take the W/L at which its vdsat at tt is 20 mV under that drop, which gives a
   gm/ID of about 12. A lower gm/ID would give less white noise, but M1 would then sit in its linear
   region at the hot corners.
2. **The bank.** The white noise of M1 and its reference, with the kT/C of the reset, falls as 1/C at a
   fixed current density. C is the least number of whole cap_cmim units, each at most 75 um square
   (5625 um², MIM.g), that keeps that part within `noise.charging_uv` (35 uV) at every corner. The
   charging current is C times the nominal slope.
3. **M2.** M2 is `source.m2_width` wide in `source.m2_fingers` fingers, and its length is the longest
   table length up to a longest length of the search (2 um at first) at which M2 still has Vsd at least
   its vdsat with the ramp at `span_high` at every corner (the M2 headroom margin). A longer M2 needs more
   Vsg, which gives the amplifier's pair more room above the gate of M2. For ramp12 that is 0.75 um, with
   3 mV to spare at ss_hot, where the replica gives M1 227 mV.
4. **The amplifier at one choice.** Every device is computed from the tables at a pair current I (each
   side of the pair and each level shifter carries I, the tail 2I), and each has the same gate area A.
   - The sinks, the mirror and the replica's NMOS diode sit at a gm/ID of 12 at tt. The sinks are the
     replica's diode scaled in width by I over the replica current, so they are an exact ratio of it.
   - The tail is on the gate of the reference, with the W/L that carries 2I at the reference's Vsg.
   - The pair gets the least W/L at which its vdsat is within 4 Ut at every corner, since 4 Ut is what
     the input margin allows for its saturation, times the choice's inversion factor.
   - The level shifters get the W/L that centres the amplifier between its input margin and its
     headroom, the largest least slack over the corners (a golden-section search on log W/L).
   - A comes from the amplifier's noise share, 0.35 (in rms) of what the charging share leaves under
     `noise.target_uv`. The amplifier noise is read at two areas, and its flicker part scales as 1/A.
   - Each device is then drawn at its W/L with a length rounded to the tables' lengths or to whole 10 um
     units; the tail, the level shifters with their sinks, and the mirror are drawn that many times
     longer at the same W/L as their stretch in the choice says.
   - The cap_cmim on the gate of M2 puts the slowest corner 25% above the unity frequency that the loop
     needs: it must settle from a disturbance as large as the span to the recovery share in the time the
     ramp takes from `vstart` to `span_low`, ln(span / recovery share) / (2 pi t) at the slowest corner
     (156 kHz for ramp12).
5. **The search.** A choice is the pair current (a ladder of steps of 1.3 from 12 nA to 3.9 uA), the pair's
   W/L over the least in weak inversion (1, 1.5, 2, 3), the length stretch of the tail, of the level
   shifters and of the mirror (1, 1.5, 2, 3, 4 each), and the longest M2 allowed (1, 2, 3, 5, 7, 10 um). Each
   attempt is margins computed at both ends of the span at every corner: M2 headroom, amplifier input
   margin and headroom of every device, predicted phase margin (at least 70 degrees, 60 plus 10 for the
   simple pole estimate), loop unity frequency and output resistance 20 mV above the span. The search
   starts at 100 nA with every factor at 1 and M2 up to 2 um, and its later passes (on the M1 found and
   on a grown bank) start from the choice found. From the current choice it tries every
   one-rung step that a table of moves expects to raise the worst margin (for example a longer tail or
   level shifter for the amplifier's headroom, less current or a longer M2 for its input margin, and for
   the phase margin a shorter M2 or level shifter, or the current that the poles of the level shifter's
   output and of the mirror ask for), in parallel, and moves to the step whose worst margin is best
   while that improves. Margins are compared as their slack over a scale of their own (50 mV, 10 degrees,
   the unity target, the Rout limit). Once every margin is kept, up to three more rounds take any step but
   more current that widens the least margin the amplifier moves (M2's headroom is held at its edge on
   purpose). The attempts are limited to 48 by count. Where no attempt keeps every margin, the refusal
   names the worst margin of the best attempt, its corner, its ramp level, the shortfall, the input that
   moves it, the count of attempts and the range of every choice tried. The table of moves is a guess of
   direction, not a promise: the tests step every entry once from a middle choice of ramp10 and find that
   there one more rung of current, a wider pair and a longer M2 do not raise every margin listed for them
   (three listed misses in `signoff/pending`). A wrong entry costs attempts, since a step is taken only where
   the attempt shows the rise.
   - Where `source.m1_drop` is a range `[low, high]`, the source is sized at the high end first and then
     at every 10 mV down to the low end, and the first drop at which the amplifier keeps every margin is
     taken, since a larger drop puts M1 in stronger inversion, quieter for its current. Where none does,
     the refusal is the one that fell least short, with the attempts of every drop counted.
   - M1's shape is not a choice of the search. Its width on m1d is the square root of gate area times
     W/L, both fixed by the noise share and the drop, so a stack of the same gate area can only change the
     perimeter of its drain on m1d. On ramp12's first attempt twice the columns at half the width lower the
     predicted phase margin from 50.75 to 48.02 degrees at ff_cold, and 5 um units in columns twice as long
     raise it to 51.37 degrees (tests/test_amplifier.py), against the 19 degrees that the attempt lacks.
6. **M1's gate area.** The flicker drift since calibration does not depend on C, only on gate area. The
   area of M1 is scaled until the total noise is 2% under `noise.target_uv` at the worst corner (the
   amplifier's part grows with M1's gds, which the column runs below put above the tables' figure), and
   the reference keeps four times M1's area. Steps 3 to 6 then run once more on the M1 found, and the
   charging share is recomputed on M1's stack as drawn. Where it is above `noise.charging_uv`, the bank
   grows by the ratio of the variances and the sizing runs again.
7. **M1's output conductance.** A stack of eight 10 um units has up to 37% more gds than one 10 um
   device of its W/L (at the hot corners), so the final figures take M1's gds from ngspice runs of one
   column of its stack at its bias, one per corner.
8. **The T-switch.** Its width comes from ngspice discharge runs of the real bank from the end-of-window
   level through the 200 Ohm of `vstart` at ss_hot and ff_cold. The least width on a 0.5 um grid that
   settles within half the reset limit is kept.
9. **The follower and the load.** The follower pair and mirror are picked for the least error at
   0.10 V, where the switch leaks most. The comparator load stand-in (0.57/0.35 um input pairs) is checked
   for its capacitance step, the `vstart` bound and its tail headroom.
10. **The hold switch of the follower's load.** It is drawn at 0.13 um, because off at the hot corners a
   longer NMOS leaks more on this kit (a 0.5 um device with 64 mV across it leaks 0.82 nA at 0.13 um and
   9.3 nA at 0.5 um at ff_hot). Its width is the narrowest of the tables' fingers that pulls the load's
   Vgs (fa less fls) to a tenth of its level within 1% of the reset at every corner, with the gate
   capacitance of both load devices taken at each voltage on the way down. The pull is computed with fls
   held at vss, as the source switch holds it until the inverter turns it off. Once fls floats, fa only
   has to share its charge with the few fF of fls, so the real pull is shorter. A wider switch only leaks
   more into fa during the ramp and adds more capacitance to it, so the width found is refused if it
   leaks more than 1% of the load's current (which would move the follower's error by about 1% of the
   pair's ID/gm) or adds more than 5% to the capacitance on fa, which sets how fast fa recovers after
   `rst` falls. For ramp12 and ramp10 this gives 0.5/0.13 um, which pulls the Vgs down in at most 1.0 ns
   and leaks 0.16% of the load's current at ff_hot.
11. **The source switch of the follower's load and its inverter.** While the ramp charges, the whole tail
   current flows through the source switch, and its drop comes off the Vds of the load's output device.
   At span_low that Vds is only the middle node, gain x span_low (88 mV at ff_hot for ramp12). The drop
   moves the follower's error there by about (1 - gain) / gain times itself, which is the same fraction
   of that error as the drop is of the Vds. We allow 1%, so the switch moves the follower's error, and with
   it the predicted leakage of the ramp-side switch, by about 1%, while a wider switch would only leak
   more in the reset. The switch is drawn at 0.13 um for the same reason as the hold switch, and its
   width is the narrowest of the tables' fingers whose drop at the tail current (1 uA) is within 1% of
   that Vds at every corner. Its resistance is the channel conductance over the tables' first drain step
   at a Vgs of vdd. For ramp12 this gives 2/0.13 um, which drops 0.43 mV at ss_hot (0.49% of 88 mV),
   where 1 um would drop 1.04%. ramp10, whose span starts at 0.15 V, gets 1/0.13 um. The inverter only
   drives the gate of the source switch, a few fF, so both its devices are the narrowest finger of the
   tables at 0.13 um, and a wider one would only draw more off current from vdd. The follower's DC sweep,
   from which the leakage of the ramp-side switch is predicted, holds the source switch on through its
   inverter and the hold switch off.

The amplifier's flicker noise reaches the ramp as a voltage on m1d divided by the output resistance of
M1. A larger amplifier lets M1 shrink, but the gate of the level shifter loads m1d and costs phase
margin. A larger M1 slows the settling of its gate after the kick at the end of a whole window (B1 in
the document Design review of the ramp generator). With half of what the charging share leaves, M1 grew
to 4865 um² and the ramp bench gave 211 uV at ff_hot for the spread pattern, and with 0.35 it gave
144 uV with M1 at 3896 um² (both outside CI, on the sizing of this step).

## Result

The Sizes table gives the sizing that is drawn, as printed by `pacro size designs/ramp12/design.toml` at
commit c9fd3fb. The tables after it were printed by the same command at commit 73fef54, on an earlier
amplifier of the same source, and are not reprinted.

Bank 142.88 pF at tt (17 cap_cmim units of 74.8 um), charging current 0.488 uA, iref 1.987 uA, slope 3.418 V/ms.

### Sizes

| part                                 | device     | W/L (um)                  | fingers | gate or MIM area (um2) |
|--------------------------------------|------------|---------------------------|---------|------------------------|
| M1                                   | pmos       | 9.74/10, 8 in series x 5  | 1       | 3896                   |
| reference                            | pmos       | 9.74/10, 8 in series x 20 | 1       | 15584                  |
| replica column                       | pmos       | 9.74/10, 8 in series x 1  | 1       | 779                    |
| replica follower                     | pmos       | 27/2                      | 3       |                        |
| replica diode                        | nmos       | 0.56/10 x2 in series      | 1       |                        |
| M2                                   | pmos       | 1/0.75                    | 2       |                        |
| steering twin                        | pmos       | 1/0.75                    | 2       |                        |
| gate pull-ups of M2 and the twin     | pmos       | 0.5/0.5                   | 1       |                        |
| pass devices from the amplifier      | nmos       | 0.5/0.5                   | 1       |                        |
| rst inverter                         | nmos, pmos | 0.5/0.13, 1/0.13          | 1       |                        |
| level shifters                       | nmos       | 1.95/10 x2 in series      | 1       |                        |
| shifter sinks                        | nmos       | 1.64/10 x2 in series      | 1       |                        |
| amplifier pair                       | pmos       | 36.88/1                   | 4       |                        |
| amplifier mirror                     | nmos       | 1.64/10 x2 in series      | 1       |                        |
| amplifier tail                       | pmos       | 6.95/10                   | 1       |                        |
| compensation                         | cap_cmim   | 54.2 x 54.2               |         |                        |
| T-switch, two devices                | nmos       | 2.5/0.13                  | 2       |                        |
| follower pair                        | pmos       | 10/0.5                    | 1       |                        |
| follower mirror                      | nmos       | 10/4                      | 1       |                        |
| follower tail, enable                | pmos       | 5.3/5, 1/0.13             | 1       |                        |
| hold switch of the follower's load   | nmos       | 0.5/0.13                  | 1       |                        |
| source switch of the follower's load | nmos       | 2/0.13                    | 1       |                        |
| rst inverter of the follower         | nmos, pmos | 0.5/0.13, 0.5/0.13        | 1       |                        |
| bank                                 | cap_cmim   | 17 x 74.8 x 74.8          |         | 95116                  |

### Predictions per corner (15 levels from span_low to span_high)

| corner  | I1 (uA) | slope (%) | M1 drop (mV) | Rout min (GOhm at V) | Rout at 0.10 V | loop gain | input margin (mV) | headroom (mV) | phase margin (deg) | supply charge / reset (uA) | bow (uV) | switch leakage (uV) | reset settle (uV) |
|---------|---------|-----------|--------------|----------------------|----------------|-----------|-------------------|---------------|--------------------|----------------------------|----------|---------------------|-------------------|
| tt      | 0.488   | +0.0      | 180          | 65.91 at 0.80        | 294.3          | 167       | 265               | 96            | 78                 | 4.77 / 3.77                | 0.5      | 0.1                 | not run           |
| ss_cold | 0.485   | -9.8      | 149          | 72.03 at 0.80        | 90.9           | 192       | 390               | 62            | 78                 | 4.85 / 3.85                | 0.6      | 0.0                 | not run           |
| ss_hot  | 0.491   | -8.6      | 227          | 7.82 at 0.80         | 11.3           | 133       | 196               | 141           | 80                 | 4.80 / 3.80                | 7.9      | 0.2                 | 9.7               |
| ff_cold | 0.486   | +10.5     | 148          | 70.79 at 0.80        | 82.7           | 195       | 269               | 76            | 75                 | 4.73 / 3.73                | 0.6      | 0.2                 | 0.1               |
| ff_hot  | 0.492   | +12.0     | 223          | 6.62 at 0.80         | 9.3            | 103       | 67                | 68            | 77                 | 4.73 / 3.73                | 9.4      | 14.9                | not run           |

### Noise at the full-scale crossing, uV rms

| corner  | M1 white | M1 flicker | reference white | reference flicker | amplifier | kT/C | total | drift coefficient |
|---------|----------|------------|-----------------|-------------------|-----------|------|-------|-------------------|
| tt      | 27.3     | 16.7       | 13.3            | 8.3               | 10.8      | 5.4  | 37.6  | 19.9              |
| ss_cold | 24.4     | 17.3       | 11.9            | 8.6               | 12.2      | 4.5  | 35.7  | 19.7              |
| ss_hot  | 27.6     | 16.4       | 13.4            | 8.2               | 10.4      | 5.9  | 37.7  | 19.7              |
| ff_cold | 27.1     | 16.5       | 13.3            | 8.2               | 11.7      | 5.0  | 37.6  | 20.1              |
| ff_hot  | 30.8     | 15.8       | 15.1            | 7.9               | 10.0      | 6.5  | 40.4  | 20.1              |

### Hold switch of the follower's load

| corner  | load gate (mV) | load gate (fF) | switch drain (fF) | pull to a tenth (ns) | leakage (pA) | of the load current (%) |
|---------|----------------|----------------|-------------------|----------------------|--------------|-------------------------|
| tt      | 169            | 248            | 0.20              | 0.49                 | 3.45         | 0.001                   |
| ss_cold | 252            | 245            | 0.21              | 0.47                 | 0.00085      | 0.000                   |
| ss_hot  | 121            | 260            | 0.24              | 0.80                 | 24.2         | 0.005                   |
| ff_cold | 186            | 256            | 0.18              | 0.40                 | 0.714        | 0.000                   |
| ff_hot  | 64             | 308            | 0.21              | 1.00                 | 816          | 0.163                   |

### Source switch of the follower's load

| corner  | load Vds at span_low (mV) | Ron (Ohm) | drop at the tail current (mV) | of the load Vds (%) |
|---------|---------------------------|-----------|-------------------------------|---------------------|
| tt      | 94.2                      | 337       | 0.337                         | 0.36                |
| ss_cold | 97.0                      | 324       | 0.324                         | 0.33                |
| ss_hot  | 88.1                      | 430       | 0.430                         | 0.49                |
| ff_cold | 97.0                      | 300       | 0.300                         | 0.31                |
| ff_hot  | 87.5                      | 403       | 0.403                         | 0.46                |

### Load stand-in

| corner  | load step, all stages (fF) | NMOS pair sigma (mV) | PMOS pair sigma (mV) | active at span_low |
|---------|----------------------------|----------------------|----------------------|--------------------|
| tt      | +4.07                      | 12.37                | 7.01                 | pmos               |
| ss_cold | +5.44                      | 12.36                | 7.00                 | pmos               |
| ss_hot  | +3.54                      | 12.39                | 7.03                 | pmos               |
| ff_cold | +4.52                      | 12.36                | 7.00                 | pmos               |
| ff_hot  | +4.18                      | 12.39                | 7.04                 | pmos               |

### Margins of the plan

| margin                                 | worst  | corner  | limit    | slack  | unit   |
|----------------------------------------|--------|---------|----------|--------|--------|
| output resistance                      | 6.622  | ff_hot  | >= 3     | +3.62  | GOhm   |
| amplifier input margin                 | 67.39  | ff_hot  | >= 50    | +17.4  | mV     |
| amplifier headroom                     | 61.53  | ss_cold | >= 50    | +11.5  | mV     |
| M2 headroom                            | 3.098  | ss_hot  | >= 0     | +3.1   | mV     |
| phase margin                           | 74.75  | ff_cold | >= 60    | +14.7  | deg    |
| loop unity frequency                   | 195.5  | ss_hot  | >= 156.3 | +39.2  | kHz    |
| charging share of the noise            | 34.89  | ff_hot  | <= 35    | +0.105 | uV     |
| noise at the crossing                  | 40.35  | ff_hot  | <= 41    | +0.648 | uV     |
| supply current                         | 4.847  | ss_cold | <= 20    | +15.2  | uA     |
| slope error, low                       | -9.753 | ss_cold | >= -20   | +10.2  | %      |
| slope error, high                      | 11.97  | ff_hot  | <= 20    | +8.03  | %      |
| bow from the output resistance         | 9.425  | ff_hot  | <= 40    | +30.6  | uV     |
| leakage of the reset switch            | 14.89  | ff_hot  | <= 40    | +25.1  | uV     |
| load step and follower input step      | 13.6   | ss_cold | <= 25    | +11.4  | uV     |
| full-scale shift between load patterns | 29.64  | ss_cold | <= 170.9 | +141   | uV     |
| vstart below its bound                 | 8.889  | ff_hot  | >= 0     | +8.89  | mV     |
| reset settling                         | 9.7    | ss_hot  | <= 171   | +161   | uV     |
| output resistance 20 mV above the span | 5.668  | ff_hot  | >= 3     | +2.67  | GOhm   |
| count window                           | 5530   | ff_hot  | <= 5632  | +102   | counts |
| nonlinearity with the recovery share   | 58.7   | ff_hot  | <= 171   | +112   | uV     |
| bank unit area                         | 5595   | all     | <= 5625  | +30    | um2    |

The pair's width is rounded so that each of its fingers lies on the layout's 5 nm grid.

## Tight margins

Four margins are tight by construction. The total noise is 40.1 uV against the 41 uV target at ff_hot,
because M1's gate area is set to meet it 2% under. The charging share is 34.89 uV against 35 uV at
ff_hot, because the bank grows until it holds. M2 keeps 3.1 mV above its vdsat at 0.80 V at ss_hot,
because it is the longest length that keeps any. The bank unit is 74.8 um square against 75 um.

The output resistance is 6.65 GOhm at 0.80 V at ff_hot, where the drain junction of M2 (about 10 GOhm)
sets most of it, and 5.70 GOhm with the ramp 20 mV above the span. The amplifier's input margin is
62.5 mV at ff_hot and its headroom 62.4 mV at ss_cold, against 50 mV each (run of `make -j3 size` on
commit b2975e3, with the pair 1.5 times wider than the least in weak inversion and the tail 1.5 times
longer; before the search had those choices, at commit 73fef54, they were 67.4 mV and 61.5 mV). In
the CI run of commit 71fc8e6, whose sizing is the same, the op bench reads 58.95 mV of input margin and 59.3 mV of headroom, both
at ff_hot (document Testbenches of the ramp generator), so both are predicted 3 to 4 mV high at ff_hot (63.06 mV of headroom there).
The capacitance steps of the load and of the follower's input leave 13.6 uV
against their 25 uV share. Everything else has at least a factor of two in hand.

The bank of 143 pF is larger than the 100 pF first estimate of the plan. That estimate took M1 at
4/20 um, a W/L of 0.2, which is in its linear region at the hot corners with 0.18 V across it. For
reference, the least bank that meets the 35 uV charging share at a given W/L of M1 (run of commit
54bee8d, at 0.342 uA):

| W/L of M1 | bank | gm/ID at tt | vdsat at tt | ro at tt | ro at ss_hot |
|---|---|---|---|---|---|
| 0.15 | 99 pF | 7.3 | 219 mV | 2.1 MOhm | 1.2 MOhm |
| 0.2 | 114 pF | 8.6 | 199 mV | 3.3 MOhm | 1.6 MOhm |
| 0.3 | 130 pF | 10.5 | 176 mV | 6.4 MOhm | 2.6 MOhm |
| 0.4 | 139 pF | 11.9 | 163 mV | 9.9 MOhm | 3.7 MOhm |

The area stretch row (40,000 um²) cannot be met with this bank alone, which takes about 94,000 um².

## Output resistance

The sizing predicts Rout at each of the 15 levels as the regulated cascode in parallel with the currents
that leave the output without passing through the source of M2:

```
Rout = 1 / (1/Rc + gj + gavl + ggd)        Rc = ro1 + ro2 + ro1 ro2 (gm2 (1 + A) + gmb2)
```

ro1 is M1's from the column runs of step 7. ro2 is the channel of M2 alone, that is the model's gds less
its avalanche part gavl (drain to the well) and its gate-drain tunnelling part ggd (document gm/ID
tables). gj is the slope of the leakage of M2's drain junction as it is drawn. A is the loop gain from
m1d to the gate of M2, which is the level shift's gain times the pair's gm over the conductance at the
amplifier's output. The loop multiplies the channel only. At the hot corners gj sets most of Rout and at
tt the cascode does. At the cold corners with the ramp low, M2 has 0.95 V across it and its avalanche
current takes over.

The mirror, the sinks and the level shifters are stacks of two 10 um units. A stack is looked up as one
10 um device of its W/L, which gives its current and gm, but that device has the channel-length
modulation of a single unit, so its gds is 55 to 70% above the stack's. Their output conductance is
therefore found unit by unit. Each unit is placed at the drop that carries the stack's current, and the
lower unit degenerates the upper one. tests/test_size.py holds the mirror's figure against ngspice at
tt and ff_cold (3% off in the run of commit 2ec840e, bound 10%).

An earlier form of the sizing took ro2 from the whole gds and the mirror's output conductance from the
W/L-equivalent device. It predicted Rout 25% low at the top of the span (the loop gain) and up to 2.4
times too high at 0.10 V at the cold corners (the avalanche current). The table holds both forms against
an operating point and AC at 1 mHz of the xschem netlist of ramp12_source with its output held at one
level, run outside CI at commit 2ec840e. The netlists of the two forms' sizings give the same ngspice
figures within 0.1%. The mirror's ngspice figure is the one that the pair's gain from lsm to ga and its
gm and gds imply.

| quantity | tt, 0.80 V, earlier | now | ngspice | ff_cold, 0.10 V, earlier | now | ngspice |
|---|---|---|---|---|---|---|
| gm of M2 | 8.25 uS | 8.25 uS | 8.25 uS | 10.1 uS | 10.1 uS | 10.1 uS |
| gds of M2, whole | 124.5 nS | 124.5 nS | 124.2 nS | 30.7 nS | 30.7 nS | 30.8 nS |
| its avalanche part | not held | 0 | 0 | not held | 7.76 pS | 7.73 pS |
| its gate-drain part | not held | 0.49 pS | 0.49 pS | not held | 1.06 pS | 1.05 pS |
| gds of M1 | 163 nS | 163 nS | 169 nS | 212 nS | 212 nS | 219 nS |
| output conductance of the mirror | 56.2 nS | 35.2 nS | 35.8 nS | 61.3 nS | 35.2 nS | 36.9 nS |
| gain of the level shift | 0.882 | 0.891 | 0.890 | 0.890 | 0.900 | 0.898 |
| loop gain A | 115 | 167 | 165 | 130 | 196 | 190 |
| share of the output current through M2's source | 100% | 96.6% | 96.3% | 100% | 27.0% | 28.4% |
| Rout | 47.1 GOhm | 65.9 GOhm | 62.7 GOhm | 203 GOhm | 82.7 GOhm | 81.5 GOhm |

The largest error left is M1's gds. The column run steps the drain 5 mV away from the bias and sets its
gate at the tables' Vsg of the reference. In runs outside CI with a zero-volt source in M1's drains, its
figure lay 9% under the one that M1 has in the circuit at ss_cold, where Rout is predicted 13% high, 3 to
4% under at tt, ss_hot and ff_cold, and 4% over at ff_hot. On the extracted netlist every level at every
corner now lies within 14% of the rout bench (document Testbenches of the ramp generator).

## Checked in ngspice

The tests run the netlist that xschem wrote of ramp12_source at tt and ff_hot with its output held at
0.45 V, and the current lands within 2.1% of the prediction and the drop across M1 within 1 mV. Once,
outside CI, the same netlist of commit a97c2bb (d11d34f sizes it the same) was also run at all five
corners with an AC source on its output, in a whole reset-and-ramp transient with an ideal bank and
switch, and in an operating point with `rst` asserted.

| corner | Rout at 0.80 V, predicted | ngspice | Rout 20 mV above the span, predicted | ngspice | best-fit residual of the ramp after a reset |
|---|---|---|---|---|---|
| tt | 44.5 GOhm | 42.9 GOhm | 34.7 GOhm | 33.4 GOhm | 1.4 uV |
| ss_cold | 52.2 GOhm | 48.3 GOhm | 46.0 GOhm | 42.6 GOhm | 1.3 uV |
| ss_hot | 5.22 GOhm | 5.13 GOhm | 3.69 GOhm | 3.63 GOhm | 11.1 uV |
| ff_cold | 53.6 GOhm | 52.2 GOhm | 47.4 GOhm | 46.3 GOhm | 1.4 uV |
| ff_hot | 5.18 GOhm | 5.06 GOhm | 3.85 GOhm | 3.76 GOhm | 12.3 uV |

m1d moved by less than 4 mV through the reset, and the supply current of ramp12_source was the same
with `rst` asserted as without it (3.61 uA at tt). That sizing did not hold M2's avalanche current yet,
and at 0.10 V the cold corners read 124 to 259 GOhm in ngspice against 246 to 291 GOhm predicted.
The transient above started from a reset, not from the end of a whole window. The benches of step 3b
(document Testbenches of the ramp generator) run whole windows and gave 158 uV at ff_hot (CI run of 8b569c2) and 145.8 uV after the repair of step 3a (run of a2d03df), where the
source leaves regulation before the window closes. Since the window ends at the calibrated count (document
Testbenches of the ramp generator, section How the figures are read), the ramp bench reads 25.4 uV at
ff_hot on the schematic (run outside CI of `signoff sim signoff/ramp12.toml ramp op whole --schematic` on
commit 14bb8a8).

The tests (tests/test_netlist_predictions.py) run the xschem netlists of ramp12_source and ramp10_source
at tt and at the hot corner with the least predicted Rout. They read Rout at the 15 predicted levels
from the real part of the output admittance at 1 Hz, and the supply current of the source with `rst`
low and high. The least Rout must lie within 12% of ngspice at the hot corner, where a factor of 2 in
M1's gds moves it by about 30%, and within 25% at tt. The supply current must lie within 20%. They also
hold Rout and the loop gain (-v(g2)/v(m1d)) at the top of the span at tt and at the bottom at ff_cold,
within 12% and 10%. A factor of 2 in the loop gain moves Rout at the top by about 45%, and a factor of 2
in M2's avalanche and gate-drain current moves it at the bottom by 40 to 60%. In the run of commit
2ec840e:

| design | corner | least Rout, predicted | ngspice | difference | source supply, predicted | ngspice, rst low / high |
|---|---|---|---|---|---|---|
| ramp12 | tt | 65.9 GOhm | 62.7 GOhm | +5.1% | 3.77 uA | 3.75 / 3.75 uA |
| ramp12 | ff_hot | 6.62 GOhm | 6.34 GOhm | +4.4% | 3.73 uA | 3.69 / 3.70 uA |
| ramp10 | tt | 447 GOhm | 437 GOhm | +2.2% | 1.58 uA | 1.57 / 1.57 uA |
| ramp10 | ff_hot | 9.18 GOhm | 9.15 GOhm | +0.3% | 1.60 uA | 1.59 / 1.60 uA |

| design | corner, level | Rout, predicted | ngspice | difference | loop gain, predicted | ngspice |
|---|---|---|---|---|---|---|
| ramp12 | tt, 0.80 V | 65.9 GOhm | 62.7 GOhm | +5.1% | 166.7 | 164.8 |
| ramp12 | ff_cold, 0.10 V | 82.7 GOhm | 81.5 GOhm | +1.5% | 195.6 | 189.9 |
| ramp10 | tt, 0.70 V | 447 GOhm | 437 GOhm | +2.2% | 102.5 | 103.3 |
| ramp10 | ff_cold, 0.15 V | 441 GOhm | 443 GOhm | -0.5% | 112.1 | 113.2 |

Before the model of the section Output resistance, the same tests gave -24.8% for ramp12 at tt and
+23.4% for ramp10 at tt (run of commit a2d03df), and the earlier sizing predicted 1382 GOhm for ramp10 at
0.15 V at ff_cold. tests/test_size.py predicts ramp12 at ff_hot with M1's gds halved and doubled and
checks that each lands outside the 12% bound. tests/test_tables.py holds gavl and ggd against the slopes
of the bulk and gate currents of one device in ngspice.

tests/test_switch.py runs the follower of the sizing with its hold switch, its source switch and the
inverter in ngspice at tt, ss_cold, ss_hot and ff_hot, with `rst` low, then asserted for 1 us with
100 ps edges, then low again, once as drawn and once with the source switch held on. In the test run of
commit fbb89fd the tables' level of fa above fls lands within 2.1% of ngspice, the switch's leakage into
fa within 2.2% at tt, ss_hot and ff_hot, and the capacitance it adds within 0.1%. With the source switch
held on, as the tables take it, their pull to a tenth of the load's Vgs is 9 to 34% short of ngspice
(0.71 to 1.10 ns), because they leave out the `rst` edge, the switch's overlap, the source switch in
series and the tail current that dies away during the pull. As drawn, the pull takes 0.26 to 0.49 ns,
about half the tables' figure. After `rst` falls, fls is within 0.24 mV of vss 1 ns after the edge and
the load's Vgs is back at 90% of its level in 36 to 83 ns, against 10.2 us from `vstart` to 0.10 V. The
same tests hold the tables' drop of a 2/0.13 um source switch at 1 uA against an operating point, within
2.1% at ss_hot and ff_cold.

## What the sizing accepts and refuses

`pacro size` takes any design file that names the kit and a limits file, and whose inputs pass the
checks of `pacro/ramp/design.py` (4 to 16 bits, a span below vdd at the lowest corner, `vstart` under
the span and a window that reaches `span_high` at the lowest slope, shares that add to at most the
nonlinearity limit, and so on). A design that fails those checks is refused with the key at fault.
Every other design is sized from the tables, or refused with the margin that falls short, the corner,
the ramp level where that applies, the shortfall and the input that moves it. The sizing writes into
`build/NAME`, NAME being the folder of the design file, and names its cells after it.

The refusals that come from the source, in the order the sizing meets them:

| refusal | what moves it |
|---|---|
| M2 headroom at `span_high` below 0 mV, even with M2 at 0.35 um | `ramp.span_high` or `source.m1_drop`; the message gives the highest `span_high` that the shortest M2 allows and its corner |
| predicted phase margin or loop unity frequency, when no choice of the search keeps it | `ramp.vstart`, which sets the time the loop has to recover before `span_low` |
| amplifier input margin or headroom, with the device named, when no choice of the search keeps it | `source.m1_drop`, which the tail, the pair and the level shift share, or a range for it |
| noise, when the white parts alone exceed the target | `noise.target_uv`, `noise.charging_uv` |

For ramp12's source on its provisional M1 the shortest M2 allows `span_high` up to 0.8153 V (set at
ff_hot, with ss_hot within 1 mV of it). The tests refuse 5 mV above that with "the source has no room at
the top of the span: M2 headroom is -7.49 mV at ss_hot with the ramp at 0.820 V … even the shortest M2
(0.35 um) needs span_high at or below 0.813 V, set at ss_hot". The bound it names lies 2 mV lower,
because the higher span steepens the ramp and M1 carries more current. 10 mV below the bound the
amplifier is sized at 286 nA a side with every factor at 1, its least margin the pair's headroom at
53.58 mV at ff_hot with the ramp at 0.10 V (run of tests/test_amplifier.py on commit 71fc8e6). With the
pair current as its only choice the same case kept 0.92 mV of tail headroom (run of commit 2ec840e).

A variant of ramp10 at a 25 MHz clock with `vstart` 40 mV under the span
(tests/cases/amplifier/ramp_fast) needs a loop of about 580 kHz at the slowest corner. The search over
the current alone refused it after two attempts, with the pair's headroom 9.93 mV short at ff_hot. It
is now sized at 816 nA a side with the pair three times wider than the least in weak inversion and M2 up
to 3 um, its least margin the loop's unity frequency, 581.6 kHz at ss_hot against 465.8 kHz. With
`vstart` 20 mV under the span (tests/cases/amplifier/ramp_late) the loop has half the time, and it is
refused after 16 attempts from 100 to 1379 nA a side: "predicted phase margin is 69.48 deg at ff_cold
with the ramp at 0.700 V, at least 70 deg needed, 0.523 deg short", with the range of every choice tried
(runs of tests/test_amplifier.py outside CI on the tree of commit 3a7dbeb).

## ramp10, the second design

ramp10 is the project's second design of its own, kept in `designs/ramp10/` with its limits file beside
it. It runs 0.15 to 0.70 V in 1024 counts of a 20 MHz clock (1 LSB is 537 uV), from `vstart` at
0.09 V, with a noise target of 120 uV and a charging share of 100 uV, eight load channels and 0.20 V
across M1. Its limits (one LSB of nonlinearity and reset, 0.3 LSB of noise, 2 GOhm) are the project's
own, not a locked specification. CI sizes it with `make -j3 size`, and xschem writes its cells
(ramp10_source, ramp10_tswitch, ramp10, ramp10_loadstage) into `build/ramp10/xschem`. It is not laid out,
and no signoff configuration runs its benches.

In the run of `make -j3 size` on commit b2975e3 the sizing gives a bank of 13.65 pF (2 units of 67.4 um)
charged at 0.147 uA, M1 of 5 units of 6.17/10 um in one column, M2 at 1/3 um, and an amplifier at 220 nA
a side with the level shifters and their sinks drawn 1.5 times longer, after 14 attempts in its first
pass. Before the search had more than the current among its choices (commit a2d03df) the amplifier sat at
162 nA with its headroom at 50.08 mV at ss_cold, 0.08 mV above the margin; now the least of the
amplifier's margins is its headroom at 66.15 mV at ss_cold, and its input margin is 69.62 mV at ff_hot.
The tightest margins of the whole plan are the charging share (99.64 uV against 100 uV) and the load
steps (77.71 uV against 80 uV), which the amplifier does not move. The whole tables are in
`build/ramp10/sizing.md`.

## slow10, the third design

slow10 is the project's third design of its own, kept in `designs/slow10/` with its limits file beside
it, and the first whose design file leaves `source.m1_drop` to the sizing, as the range 0.15 to 0.22 V.
It runs 0.20 to 0.70 V in 1024 counts of a 5 MHz clock (1 LSB is 488 uV), from `vstart` at 0.14 V, with a
noise target of 200 uV and a charging share of 100 uV, eight load channels, and a load share of the
nonlinearity of 120 uV instead of ramp10's 80 uV (the shares add up to 450 uV under the 488 uV limit). Its
limits (one LSB of nonlinearity and reset, 250 uV of noise, 4 GOhm) are the project's own. CI sizes and
draws it in xschem with the other two, and the tests hold its predicted output resistance, supply current
and source noise against ngspice on its netlist at tt and at its hot corner.

The slope is a quarter of ramp10's, so the bank charges at only 30 nA. In the run of `make -j3 size` on
commit b2975e3, at the first drop of the range, 0.22 V, no amplifier keeps every margin: after 9 attempts
the best leaves the tail 27.38 mV of headroom at ss_cold with the ramp at 0.20 V, 22.6 mV short, because
the tail and the pair share the drop across M1 with the level shift. At 0.21 V the source is sized after
20 attempts in the first pass: a bank of 12.23 pF (2 units of 63.8 um), M1 of 4 units of 0.77/10 um in
one column, M2 at 1/10 um, the longest of the search, with 71.9 mV of headroom at ss_hot, and an amplifier
at 77 nA a side with every factor at 1. Its least margins are the amplifier's headroom, 57.65 mV at ff_hot,
and its input margin, 58.62 mV at ff_hot, against 50 mV each; the phase margin is 77.15 degrees at ff_cold
and the loop's unity frequency 69.7 kHz at ss_hot against 55.8 kHz. The predicted noise at the crossing is
166.5 uV at ff_hot against the 200 uV target, the output resistance 9.42 GOhm at ff_hot, and the supply
1.51 uA.

In a run outside CI before commit 3a7dbeb, with the load share at 80 uV, slow10 at 0.21 V was refused on
its load steps (84.86 uV at ss_cold against 80 uV); the share is the design's own, and the steps, which come from the comparator stand-in's
capacitance on a 12 pF bank, are 17% of an LSB.

## What is not predicted

The sizing does not predict the loop's recovery after reset (30 uV of the nonlinearity budget is held
for it, and the ramp bench gives 8.7 uV in all at tt and 145.8 uV at ff_hot in the run of a2d03df), the gate current of the load, or the noise of the T-switch beyond kT/C. The follower's tail
current is taken as 1 uA at every corner, although its tail device follows the reference's gate. The
follower reaches a gain of only 0.875 at 0.10 V at ff_hot, against 0.995 in the review's fix of R1. What
that gain is for is the leakage of the ramp-side switch, and the residual it leaves is predicted
directly (14.9 uV at ff_hot at commit fbb89fd, share 40 uV). `pacro predict` holds the predictions against the benches.

## Files

`pacro size` writes `build/ramp12/sizing.md` (these tables), `build/ramp12/sizing.json` (the predictions
that the benches will be held against), `build/ramp12/cells.json` (the cell description) and, in
`build/ramp12/xschem`, the schematic, symbol and netlist of ramp12_source, ramp12_tswitch,
ramp12_cunit, ramp12 and the load stage ramp12_loadstage, and in `build/ramp12/benches` the testbenches
in their short and full forms. xschem writes each netlist from its schematic, one at a time, with a HOME
of its own and the kit's xschemrc. Each netlist is then read back and compared with the sizing's own
device list, count, names, nets and sizes. `signoff/ramp12.toml` takes the netlists as the cells'
schematics, and `pacro layout` draws ramp12_source and ramp12 from the cell description and
ramp12_tswitch and ramp12_cunit at the switch size and unit side in `sizing.json` (the document Layout of
the ramp generator).
