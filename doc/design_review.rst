Design review of the ramp generator
===================================

The plan of the ramp generator was reviewed before any design work, from the requirement and the plan
alone, by working concrete cases at the worst corners with small ngspice decks and hand calculations
(Design review of the ramp generator plan, findings R1 to R12). A second reading of the plan and the
specification, without simulation, gave the cases S1 to S4. Their figures were recomputed here by hand
and with a short least-squares fit (the 1/12 residual of a gradual slope change and the 0.148 residual
of a kink at one third of the span), and every one of them held for the plan. None of them was
simulated, because the parts they concern are not built yet.

The plan was then changed for S1 to S4. ``vstart`` now lies below the span at 0.065 V and is driven
through 200 Ohm, the count window is 5632 counts, the gain correction is calibrated once a second, and
the nonlinearity row takes the worst of four load patterns. That change was reviewed once more from the
requirement and the changed plan, with small ngspice decks on the kit's corner libraries and numerical
integrals (Design review of the ramp generator plan, section Review of the change after the second
reading), which gave the cases C1 to C5. The table keeps each failing case, its severity, the fix taken
into the plan or the reason for none, and the test or run that covers it.

Steps are those of the plan's order of work (Pacro and the 12-bit ramp generator, section Order of
work): step 2 builds the tables and the ngspice runner, step 3 the sizing, schematics and benches,
step 4 the whole layout, extraction and faults, step 5 the noise benches, step 7 the offset study and
the converter model. A test that is not built yet is named with its step and stands in the pending
list until it runs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At ff and 125 °C a single reset switch wide enough for reset (2.1 to 2.5 um) leaks 0.1 GOhm
       at 0.10 V, which alone costs 127 to 179 uV of nonlinearity. A middle node held at vdd is worse
       because of DIBL, and longer channels leak more.
     - high
     - T-switch whose middle node follows the ramp while it charges and is pulled to ``vstart``
       during reset. The whole-node resistance is printed as the node_resistance stretch row.
       The T-switch cell (ramp12_tswitch) puts the ramp on its shared inner diffusion.
     - nonlinearity and node_resistance at ff_hot with the 16-channel load and the switch bench
       (switch_ron, switch_roff rows), which run in CI on the schematic now (158.2 uV, -5.28 GOhm and
       0.092 GOhm at ff_hot, document Testbenches of the ramp generator), and a table test of
       off-current against drain voltage (step 2). The extracted netlist follows in step 4.
   * - R2
     - At 125 °C the drain junction of M2 leaks 9 to 11 GOhm per um of width, so a 10 um M2 gives
       only 0.8 to 1.1 GOhm at both hot corners, and tables without leakage would not see it.
     - high
     - Junction leakage per area and perimeter in the tables and the prediction. M2 about 1 um wide
       with an even finger count and the ramp on the shared inner drain, with extracted drain area
       matching the sizing.
     - output_resistance on the extracted netlist of ramp12_source at every corner, least 6.38 GOhm at
       ff_hot and 7.45 GOhm at ss_hot (CI run of commit 7c7ba8c, document Layout of the ramp
       source), the drain of M2 on out in that netlist against the sizing's (0.19 um2 and 1.76 um, in
       tests/test_source_layout.py) and a table test of the leakage slope of a 1 um drain at ff_hot
       (step 2).
   * - R3
     - At ss_hot with the wcs bank (110 pF) and a 2.4 kOhm switch carrying the charging current, the
       ramp is 1.2 mV from ``vstart`` after 2 us. The ramp also starts from the end-of-window level
       (0.89 V at ss up to vdd at ff), not from 0.80 V.
     - high
     - During reset the charging current is steered at the drain of M1 into a dump node, not into
       ``vstart`` (C2). The switch is sized from a discharge simulation from the end-of-window level,
       and the reset and nonlinearity rows run whole windows.
     - reset row at every corner after a whole window (8.85 uV at ss_hot, 0.19 uV at ff_cold) and the
       nonlinearity of the second ramp at every corner, in CI on the schematic now. The extracted
       netlist follows in step 4.
   * - R4
     - An ordinary NMOS amplifier pair puts its common source at 0.63 to 0.82 V, at or above the gate
       level that M2 needs (0.44 to 0.80 V), so the loop loses its gain and Rout falls to 2.55 GOhm at
       tt and 0.36 GOhm at ss_hot.
     - high
     - The sizing enforces an input margin (Vgs of the input device minus Vsg of M2 at least
       4 Ut + 50 mV) and 50 mV of Vds above Vdsat for every amplifier device, at 0.10 and 0.80 V and
       every corner.
     - own rows amp_input_margin and amp_headroom from the op bench (least 34.4 mV at ff_hot and
       70.3 mV at ss_cold) and output_resistance at 0.80 V (48.3 GOhm at ss_cold, 52.2 GOhm at
       ff_cold), in CI on the schematic now.
   * - R5
     - An RC filter on the gate of M1 slower than the ramp freezes its kT/C into the whole ramp,
       164 uV for 10 pF and 73 uV for 50 pF at 125 °C, and the noise bench would not see it.
     - high
     - No gate filter. The reference device runs at four times the current and width of M1. The
       array of ramp12_source draws that ratio, 20 reference columns to 5 of M1.
     - .noise of the ramp current from 0.1 Hz weighted by the integration window, compared with the
       noise bench at ss_hot and ff_hot (step 5, pending).
   * - R6
     - The kit's .noise gives twice the white noise of the first estimate for M1 (48 uV at 10/2 with
       90 pF), and the capacitor the budget then needs (100 pF, about 68,600 um2) misses the area
       stretch row.
     - medium
     - Noise levels from the kit in the tables, explicit shares adding to 41 uV, and the area row
       printed as unmet.
     - ``predict:`` rows per noise part and corner against .noise (steps 3 and 5, pending).
   * - R7
     - With 16 samples a design exactly at 51 uV reads above the limit for 29% of seed sets, so the
       seed set rather than the design decides the row.
     - medium
     - Design to 41 uV and print the standard error beside the figure.
     - unit test of the estimator on a series of known sigma, and the short noise bench at tt under
       four seed sets (step 5, pending).
   * - R8
     - One 258 us trnoise run with a 20 ns step took 100 s of wall time, so ten runs at five corners
       exceed the CI time.
     - high
     - Each sample is a 4 us reset-phase run with the switch source plus a charge-phase run with a
       0.5 us step, and their variances add. CI prints the wall time of every stage.
     - CI stage times (printed from this step on) and the static case of the split run against .noise
       (step 5, pending).
   * - R9
     - At a slope 20% low a 5120-count window ends exactly at 0.80 V, so channels with an offset above
       10 mV overflow.
     - medium
     - A count window of 5632 counts, with ``vstart`` at 0.065 V, below the span by three sigma of
       comparator offset and 5 mV (S3, C5).
     - converter model at plus and minus 20% slope with plus and minus three sigma offsets on all 16
       channels (step 7, pending).
   * - R10
     - With an empty HOME xschem can exit with no netlist, and many runs in one second can cut a
       netlist short and drop load pairs silently.
     - medium
     - xschem gets a HOME of its own with .xschem and the kit's xschemrc, runs one schematic at a time,
       and every netlist's instance count is compared with the tool's list.
     - CI with an empty HOME, and a test where a truncated netlist fails the count check (step 3,
       pending).
   * - R11
     - On the rc-extracted netlist a .ic with uic sets only the piece of the ramp net named ramp, so a
       bench starting from .ic measures a reset from 0 V on the other pieces and passes falsely.
     - medium
     - No bench starts from .ic. Benches run whole windows.
     - the reset and nonlinearity benches, which run whole windows, in CI on the schematic now. A test
       checks that no generated deck holds .ic or uic (tests/test_benches.py).
   * - R12
     - The kit's PSP model gave less current for a 50/1 um device than for 10/1 um.
     - low
     - Tables and layout keep every finger at 10 um or less. The mos primitive refuses a wider
       finger.
     - the mos primitive test (a 10.005 um finger is refused, runs in CI now) and a table test of a
       10 um finger against two 5 um fingers and 20 um at ng=2 (step 2, pending).
   * - S1
     - The ramp integrates current for 204.8 us and so passes mostly noise below 2.4 kHz, while the
       noise bench keeps 1/f noise only above the reciprocal of one run (3.7 kHz). With one gain
       calibration per second and a 40 uV flicker share, the real noise is about 53 uV while the row
       reads about 36 uV.
     - high
     - The calibration interval is an input of the design, 1 s. Each noise sample adds the 1/f drift
       since calibration below the bench's lower frequency as a constant random current, sized from
       the .noise fit and weighted for the 1 s interval (C3).
     - noise row and the .noise comparison of R5 with the added low-frequency part (step 5, pending).
   * - S2
     - With the 16 comparator inputs spread over the span the load capacitance changes gradually
       (45 uV of residual from a 69 fF swing on 90 pF). With every input at one pedestal (one third of
       the span) all pairs switch together, giving 79 uV and a total of 189 uV against the 171 uV
       limit, and the full-scale crossing moves by about 0.5 mV between load patterns.
     - high
     - The nonlinearity row takes the worst of four load patterns (spread over the span, all at one
       third, all at two thirds and all at the test input). An own row holds the shift of the
       full-scale crossing between patterns to 1 LSB (C1, C4).
     - nonlinearity row over the four load patterns and the full_scale_shift own row, in CI on the
       schematic now (worst shift 35.8 uV at ff_hot).
   * - S3
     - The ramp starts at ``vstart`` = 0.10 V, the lowest input. A comparator at minus three sigma
       (-20.4 mV for an NMOS pair) has already tripped when counting starts, so inputs from 0.10 to
       0.12 V all read count 0 and 0.10 V is wrong by 119 LSB after the offset is subtracted. The planned
       model test only asks for some code at 0.10 V.
     - high
     - ``vstart`` is 0.065 V, below 0.10 V by three sigma of the offset of the pair active at 0.10 V
       and 5 mV of settling room. The span 0.10 to 0.80 V keeps its 4096 counts, and the count window
       is 5632 counts. The change was reviewed again (C1 to C5).
     - converter model test of corrected codes against ideal values, 0.10 V included, and the sizing
       input for ``vstart`` and the window (steps 3 and 7, pending).
   * - S4
     - ``vstart`` is described as the sink of a 0.34 uA charging current, but each reset also
       discharges the bank into it, about 90 pC with a peak near 0.5 mA. At ss_hot with 110 pF only
       about 270 Ohm of source resistance is left beside the switch, and with 1 kOhm the ramp is still
       1.3 mV from 0.10 V after 2 us. A bench with an ideal source passes.
     - high
     - ``vstart`` is driven through at most 200 Ohm. The reset and ramp benches drive it through that
       source and measure settling against the unloaded level. The datasheet gives the peak current
       and charge per reset.
     - reset and nonlinearity benches with the stated source resistance, in CI on the schematic now
       (130 to 136 pC and 0.28 to 0.40 mA per reset).
   * - C1
     - With all 16 pairs at one pedestal the 69 fF swing of their gates lands as one step. A step at
       one third leaves 0.148 Vspan dC / C after the fit, 79.5 uV on the bcs bank (90 pF). With the
       40 uV of a 3 GOhm source, 40 uV of leakage and the 30 uV recovery share, which bend the ramp
       the same way, the total is 189.5 uV at ff_cold and ff_hot.
     - high
     - The load is sized from the step residual. With dC held to about 22 fF by C4 the step leaves
       25 uV, which is the load share of the nonlinearity budget.
     - nonlinearity row over the four load patterns at every corner, in CI on the schematic now
       (53.5 to 57.3 uV at ff_cold and 154.0 to 158.2 uV at ff_hot, most of it the recovery of B1).
   * - C2
     - Steering at the output level needs an NMOS from the ramp to vss that is off for the whole ramp.
       A minimum 0.15/0.13 um device at ff_hot leaks 0.93 nA at 0.10 V and 1.76 nA at 0.80 V, which
       alone leaves 141 uV of residual and 181 uV with a 3 GOhm source. A series NMOS switch between
       source and ramp stalls the ramp near 0.73 V at ss_cold. The output_resistance row on
       ramp12_source sees none of this.
     - high
     - The current is steered at the drain of M1 by a twin PMOS cascode beside M2, which takes it to a
       dump node while the gate of M2 is pulled to vdd. Its leakage is constant during the ramp. Any
       steering path counts in node_resistance and in the nonlinearity budget.
     - node_resistance and nonlinearity at ff_hot with the steering path in place, in CI on the
       schematic now (step 4 extracted), and the step 3 sizing, which places the steering cascode at the
       drain of M1.
   * - C3
     - The gain correction R is measured on one ramp and used on ramps up to 1 s later, so the error
       is the difference of two ramps. The variance coefficient of K (T/C)^2 is then 20 at 1 s
       (18 averaged over the interval) instead of 7.8 for a single band. With the integrated 0.735 V
       the total reaches 49.3 uV at K = 7.5e-23 A2 and 51.0 uV at 8.6e-23 A2, while a bench built as
       first planned would print about 42 uV.
     - high
     - The low band is drawn per sample as the drift since calibration at the longest interval and
       checked against the hand coefficient. M1 grows to about 1,700 um2 of gate with its reference at
       four times that, and the white and flicker terms use the integrated 0.735 V.
     - the drift coefficient unit test (19.9 at 1 s and 17.9 over a 1 s interval for T = 215 us,
       against 2 ln(D/T) + 3 and its average, tests/test_noise_coefficient.py, runs in CI now) and the
       noise row (step 5, pending).
   * - C4
     - After the pairs switch the ramp runs slower by dC / C, 7.67e-4 for 69 fF on 90 pF. A pedestal
       at one third against two thirds moves the 0.80 V crossing by 179 uV (1.05 LSB). With R taken
       while every channel sits at the 0.78 V test input and a conversion at a one-third pedestal, the
       crossing is 343 uV (2 LSB) late. A converter model without a load-dependent slope passes its
       1 LSB test anyway.
     - medium
     - An own row holds the shift to 1 LSB between any two load patterns, the test-input pattern
       included. That limits dC to about 22 fF at 90 pF, some 0.2 um2 per input device. The converter
       model applies the load step.
     - the full_scale_shift own row, in CI on the schematic now, and the sizing's refusal of a load
       step above the limit (tests/test_load.py, runs in CI now).
   * - C5
     - At ss and -40 °C an NMOS input device of 0.66 um2 needs a Vgs of 0.31 to 0.36 V, so with both
       inputs at 0.333 V its common source is at 0.02 V or lower and the tail has no headroom. At
       0.10 V it has none at any corner. A PMOS device needs a Vsg of 0.41 to 0.51 V, which puts its
       common source above vdd at 0.80 V. Part of the worst-of-patterns bench would then use pairs that
       cannot switch.
     - medium
     - Each stand-in stage is complementary (an NMOS and a PMOS pair in parallel, a tail each), and
       an own row fails when the tail Vds less Vdsat of an active pair is negative. The sigma that sets
       ``vstart`` is that of the pair active at 0.10 V, and the sizing refuses a ``vstart`` above
       0.10 V less three sigma less 5 mV. ``vstart`` is 0.065 V and the window stays at 5632 counts
       (5567 needed).
     - the load_tail_headroom own row, in CI on the schematic now (least 73.6 mV at ss_cold), and the
       sizing's refusal of a ``vstart`` above its bound (tests/test_load.py, runs in CI now).

The sizing of step 3 corrects one figure of the plan. The plan gives the offset sigma of a comparator
input as that of one device (3.9 mV um / sqrt(0.2 um2) = 8.7 mV for NMOS), while a pair has sqrt(2)
times that. The sizing uses the pair's figure with the kit's current-factor mismatch added. For PMOS
devices of 0.2 um2 the threshold term alone gives 7.0 mV for the pair, so 0.10 V less three sigma less
5 mV is 0.074 V, and the bound still holds for ``vstart`` at 0.065 V. An NMOS pair would give 12.3 mV
and a bound of 0.058 V, but it is not the pair that is active at 0.10 V (C5).

The sizing also found two things that the review did not. The fix of R1 asks for a follower gain of at
least 0.995 over the span at ff_hot. The 5-transistor follower that the sizing draws reaches 0.875 at
0.10 V at ff_hot and at most 0.985 anywhere, because its NMOS load has only 0.10 V across it there. The
residual that the ramp-side switch then leaves is 11.9 uV against the 40 uV leakage share, so the sizing
holds the residual to its share rather than the gain to 0.995, and the gain stands as a listed miss
(tests/test_switch.py). Second, M1 is held at the gm/ID that its headroom allows (vdsat 20 mV under its
drop at tt, gm/ID about 12), where its white noise needs a larger bank than the 100 pF of the plan's
estimate in R6: 141 pF in 17 units (doc/ramp12.md).

A read-back of the sizing code of this step, with ngspice runs of the netlist it wrote, found three
faults that the sizing's own margins had missed. They were mended before the step closed, and the
document Sizing the ramp generator gives the runs.

- The steering twin switched hard on into vref moved m1d by up to 117 mV during reset. M1, a stack
  with some 25 pF of gate, then took about 5 us to settle, which left 133 to 142 uV of nonlinearity at
  the start of the ramp (tt, ss_hot, ff_hot). The amplifier now drives the twin during reset through a
  pass device, so m1d stays regulated, and the same run gives 1.4 uV at tt and 12.3 uV at ff_hot.
- With the twin into vref and the amplifier fighting the pull-up of M2's gate, the reset phase drew
  16 to 18 uA against 5.7 uA predicted. With the twin into vss and the amplifier disconnected from M2's
  gate during reset, ramp12_source draws 3.61 uA at tt in both phases.
- The tables' long-channel figure of an eight-unit stack underestimates its gds by up to 37% at the
  hot corners, so Rout was predicted 19 to 25% high. M1's gds now comes from ngspice runs of one column
  of its stack, and Rout at 0.80 V lands within 4% of ngspice at the hot corners. Because M2 sits near
  its vdsat there, the sizing also holds Rout above 3 GOhm with the ramp 20 mV above the span.


The benches of step 3b, run at every corner on the schematic (document Testbenches of the ramp
generator, section What the benches found), gave three more cases. They were not reviewed by a fresh
reader, because no architecture was changed for them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - At the fast corners the ramp passes about 0.9 V before the window closes, the amplifier rails,
       m1d rises to 1.10 V and the twin then pulls it to 0.59 V when ``rst`` rises. The shared gate of
       M1 is kicked by up to 4 mV and settles for some tens of microseconds into the next ramp, which
       leaves 158 uV at ff_hot against the 30 uV recovery share. A window cut to 215 us leaves 25.6 uV.
       The earlier check of this recovery in step 3a started from a reset, not from the end of a whole
       window, and gave 12.3 uV.
     - high
     - None yet. The binding row holds on the schematic with 13 uV to spare, and the stretch row is
       missed. After the repair of step 3a below the worst is 145.8 uV at ff_hot (25 uV to spare). A path that keeps m1d regulated once M2 runs out of room would remove the cause, and it
       changes the circuit of the plan, so it waits for a reviewed change.
     - nonlinearity at ff_hot (ramp bench) and the ``predict:ramp12:nonlinearity`` rows.
   * - B2
     - With ``rst`` asserted the follower's disabled NMOS load still sinks 146 nA at ff_hot from the
       middle node, through 200 Ohm and the vstart-side switch, so the ramp settles 80 uV below the
       unloaded ``vstart``. The sizing's discharge runs leave the follower out.
     - medium
     - None yet. The reset row holds at every corner (80.3 uV at ff_hot).
     - reset row at ff_hot (reset bench).
   * - B3
     - With ``rst`` low the whole node reads -2.5 to -5.3 GOhm from 0.10 to 0.20 V at ff_hot, because
       the off current of the ramp-side switch, set by the follower's offset, falls as the ramp rises.
     - medium
     - None yet. node_resistance is a stretch row, and its share is inside the nonlinearity of B1.
     - node_resistance at ff_hot (node bench).

The repair of step 3a after its review (the sizing takes designs other than ramp12) changed no circuit.
ramp12_source keeps its devices and nets, and only the rules that size them changed, so no fresh reader
reviewed it. The review's cases and what the repair found are kept here with the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Two ramp designs other than ramp12 were refused with the same line, 28 mV short, without the
       margin, corner or level. The amplifier came from a list of 54 candidates whose bias followed the
       bank, so a small bank starved the level shifters and the pair.
     - high
     - The amplifier is computed from the tables at a pair current that rises from 100 nA until the
       predicted phase margin holds, with its devices at gm/ID targets and a gate area from its noise
       share. A refusal names the margin, corner, ramp level, shortfall and the input that moves it.
     - tests/test_amplifier.py (refusal of a 25 MHz variant of ramp10, pickers in both orders), and the
       sizing of ramp10 in CI.
   * - D2
     - At the hot corners the replica gives M1 223 to 227 mV, and M2 at 1.5 um sat 11 to 18 mV below its
       vdsat at 0.80 V. Nothing held M2 in saturation at the top of the span.
     - medium
     - M2 headroom at ``span_high`` is a margin (at least 0 mV at every corner), and M2 is the longest
       length up to 2 um that keeps it (0.75 um for ramp12, 3 mV to spare at ss_hot). The highest
       ``span_high`` that the shortest M2 allows is 0.815 V for ramp12's provisional source. 10 mV below
       that the amplifier's tail headroom falls 1 mV short at ss_cold, so that bound is not yet the one
       at which the source can be sized.
     - tests/test_amplifier.py (span_high 1 mV above the bound refused, naming the bound and its corner;
       10 mV below it is a listed miss, test:amplifier_below_headroom_bound).
   * - D3
     - The charging share was checked only on a provisional 100 pF bank, and the sizing's own figure
       was 35.13 uV at ff_hot against 35 uV.
     - low
     - The charging share is a margin, recomputed on M1's stack as drawn, and the bank grows until it
       holds (17 units of 74.8 um, 34.89 uV at ff_hot).
     - the margins of ``pacro size`` (tests/test_size.py refuses each margin just past its limit).
   * - D4
     - With the new amplifier the ramp bench at ff_cold stopped with "timestep too small" on the
       follower's mirror node where ``rst`` falls after a whole window.
     - medium
     - The ramp bench runs with abstol 1e-14, chgtol 1e-16 and Gear integration. Tighter tolerances
       alone carried one load pattern of four through, Gear with them carried the one that still failed.
     - ramp bench at ff_cold in ``signoff run``.
   * - D5
     - With the amplifier given half (in rms) of the noise that the charging share leaves, M1 grew to
       4865 um², and the reference's gate settled more slowly after the kick of B1. The ramp bench gave
       211.8 uV at ff_hot, above the 171 uV limit.
     - high
     - The amplifier takes 0.35 of that noise, so M1 stays at 3896 um², and the bench gives 145.8 uV at
       ff_hot. B1 itself is not removed.
     - nonlinearity row at ff_hot (ramp bench in ``signoff run``).

The benches of step 3b led to a change of the plan (Design review of the ramp generator plan, section
Review of the window change). Every count window now ends at the count of the last gain calibration,
near the top of the span, so the source stays in regulation until ``rst`` rises, and the follower's
NMOS load is held at vss while ``rst`` is asserted. That change was reviewed once by reading, which gave
W1 to W4. The table keeps them with the test or run that covers each here, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - If the window end came from the channel that gave the calibration count, a channel at minus three
       sigma would end the window at 0.812 V, and one at plus three sigma would need the ramp at
       0.826 V to convert 0.80 V, 82 counts past the end.
     - high
     - N_end = ceil(X_max (0.81 - vstart) / (V_test - vstart)), capped at 5632, with X_max the largest
       raw count of every channel in the calibration, counted from the fall of ``rst``. The computation
       is ``pacro.ramp.window``, for the ramp bench now and the converter model later.
     - tests/test_window.py (hand counts at +20% and -20% slope and at the cap, X_max the larger of two
       unequal counts in both orders, garbled and missing counts refused, and the deck's control lines
       against the Python function in ngspice), the stand-in run of the ramp bench in
       tests/test_benches.py, and the ramp bench at every corner. The converter model with offsets
       drawn from minus to plus three sigma follows in step 7 (model:converter).
   * - W2
     - With a discarded first conversion and two calibrations after power-up, the first two windows
       have no count yet and run whole, so the kept calibration follows a whole window and R is 2 to
       4 LSB wrong for the first second.
     - high
     - A calibration ends its own window once its last channel has crossed the test input, and a
       missed calibration keeps the previous count.
     - the ramp bench, whose calibration ends its own window at X_max (rst edges at the hand times in
       the stand-in run of tests/test_benches.py). Power-up and a missed calibration in the converter
       model follow in step 7 (model:converter).
   * - W3
     - A row for the ramp after a whole window would pass at 142.6 uV against 171 uV, but the offset
       and gain of that conversion were taken on ramps without the recovery, so its full-scale crossing
       is off by at least 2.1 LSB.
     - high
     - Whole windows do not occur in operation, and a conversion that follows one is discarded. That
       ramp is printed for the datasheet with no limit.
     - the stretch row nonlinearity_after_whole_window from the whole bench (no limit), and the
       discarded conversion in the converter model of step 7 (model:converter).
   * - W4
     - At ss_hot M2 keeps 3 mV over saturation at 0.80 V, so it is in triode where the window now
       ends, and no row looks above 0.80 V.
     - low
     - The op bench prints the amplifier's headroom and input margin at the highest end level of a
       calibrated window as well, and the own row m1d_excursion (at most 25 mV) bounds the regulation
       through the span, the rest of the window and the reset.
     - m1d_excursion at every corner (ramp bench) and the stretch rows amp_headroom_end and
       amp_input_margin_end (op bench).

The window ends near 0.85 V for ramp12 rather than at the 0.84 V of the plan. The pair that is active at
the test input is the NMOS pair of the stand-in, whose sigma in the sizing is 12.4 mV (the pair's figure
with the kit's current-factor mismatch, as above) rather than 8.7 mV, so the latest calibration crossing
is at 0.817 V and the window ends at 0.849 V at every corner. The op bench reads the amplifier at 0.85 V
for that reason.

The hold switch of the plan's window change did not remove the offset of the reset. With its gate held
at vss the follower's 10/4 um NMOS load still conducts 140 nA at ff_hot with 65 mV across it, and the
ramp settled 77.1 uV below the unloaded ``vstart`` against 80.3 uV without the switch (reset bench on
the schematic, runs outside CI on commits bd5539f and f9b11cf). The circuit was therefore changed
once more: the sources of both load devices go to vss through an NMOS source switch, driven by an
inverter of ``rst`` in ramp12, which is off while ``rst`` is asserted. That change was reviewed from the
requirement and the changed plan alone, by working the follower, the reset, the recovery after ``rst``
falls, the leakage on the ramp and the supply current at the worst corners in ngspice decks on the
kit's corner libraries. It found one fault.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - With the load's gate held at vss and the source switch off, the diode-connected load device
       conducts in reverse from the load's common source into the held gate, so the common source stops
       at 20 mV and about 68 nA still flows from the middle node at ff_hot (37.4 uV after 2 us, against
       76.2 uV before the change in the same deck). The source switch itself carries 1.7 nA, so its width
       changes nothing (-37.2 uV at 1/0.13 um, -38.5 uV at 5/0.13 um). The reset row passes either way.
     - medium
     - The hold switch pulls the load's gate to the load's common source, not to vss. Both load devices
       then sit at Vgs = 0 and only the source switch's off current flows (+2.7 uV at ff_hot in the
       reviewer's deck).
     - the reset bench prints the static current into ``vstart`` at the end of a reset held 2 us longer
       (static_na), and the own row reset_static_current holds it to at most 10 nA, because settle_uv
       alone passes with the fault in place. On the schematic the built circuit gives 5.14 nA and 3.07 uV
       at ff_hot, and the hold switch moved back to vss gives 69.7 nA and 38.3 uV (document Testbenches
       of the ramp generator, runs outside CI on commit fbb89fd).

The cases that held in the review were the drop across the source switch during the ramp (0.40 mV at
about 1 uA at ff_hot for 2/0.13 um), the follower's offset and gain with it (+0.084 mV and 0.8294 to
0.8284 at 0.10 V at ff_hot), the recovery after ``rst`` falls (the load's common source under 2 mV in
0.8 ns and its gate back in about 80 ns, against 9.2 us or more before the ramp reaches 0.10 V), the
negative swing of the common source during reset at the cold corners (harmless, cleared within 1 ns),
the leakage on the ramp (at most 1.3 pA of change over the span at ff_hot, 0.06 uV of residual), and the
supply current (7.8 nA more in reset at ff_hot). The reviewer's follower and switch sizes were its own.
It also noted, outside the change, that the plan's reset budget still assumes the 110 pF bank, where
the sized bank is 157.8 pF at wcs and allows 1.24 kOhm for the switch rather than 1.87 kOhm, and that a
10/1 um follower pair leaves its tail out of saturation at 0.80 V at ss_cold. The switch is sized from
discharge runs on the sized bank, and the switch bench of this step shows the follower's lag there
(document Testbenches of the ramp generator).

These two changes remove the causes of B1 and B2. On the schematic the ramp bench now reads at most
26.3 uV at ff_hot, with m1d within 6.1 mV of its level at every corner, and the reset at ff_hot settles
3.1 uV from the unloaded ``vstart``. The whole bench keeps the sequence of B1 for the datasheet (run
outside CI of ``make signoff`` on commit 73fef54). The whole bench also drops Gear integration, which
the fix of D4 had added, because with the source switch the step collapsed on fa at ff_cold where
``rst`` rises after the first window, while the tighter tolerances alone carried all four patterns
through (a run outside CI of that bench at ff_cold, 57.6 uV).

One case of the drawn block lies outside every bench, which all run at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With the supply 10% low, M2 leaves saturation near the top of the span at ss_hot and ff_hot,
       so output_resistance fails there.
     - medium
     - None, the miss is listed.
     - Not run here. Pending row study:crossing.
