Design review of the ramp generator
===================================

The plan of the ramp generator was reviewed before any design work, from the requirement and the plan
alone, by working concrete cases at the worst corners with small ngspice decks and hand calculations
(Design review of the ramp generator plan, findings R1 to R12). A second reading of the plan and the
specification, without simulation, gave the cases S1 to S4. Their figures were recomputed here by hand
and with a short least-squares fit (the 1/12 residual of a gradual slope change and the 0.148 residual
of a kink at one third of the span), and every one of them held for the plan. None of them was
simulated, because the parts they concern are not built yet. The table keeps each failing case, its
severity, the fix taken into the plan or the reason for none, and the test or run that covers it.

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
     - nonlinearity and node_resistance at ff_hot with the 16-channel load, the switch bench
       (switch_ron, switch_roff rows) and a table test of off-current against drain voltage
       (steps 2 and 3, pending).
   * - R2
     - At 125 °C the drain junction of M2 leaks 9 to 11 GOhm per um of width, so a 10 um M2 gives
       only 0.8 to 1.1 GOhm at both hot corners, and tables without leakage would not see it.
     - high
     - Junction leakage per area and perimeter in the tables and the prediction. M2 about 1 um wide
       with an even finger count and the ramp on the shared inner drain, with extracted drain area
       matching the sizing.
     - output_resistance at ss_hot and ff_hot on the extracted netlist (step 4) and a table test of
       the leakage slope of a 1 um drain at ff_hot (step 2), both pending.
   * - R3
     - At ss_hot with the wcs bank (110 pF) and a 2.4 kOhm switch carrying the charging current, the
       ramp is 1.2 mV from ``vstart`` after 2 us. The ramp also starts from the end-of-window level
       (0.89 V at ss up to vdd at ff), not from 0.80 V.
     - high
     - The charging current is steered into ``vstart`` during reset, the switch is sized from a
       discharge simulation from the end-of-window level, and the reset and nonlinearity rows run
       whole windows.
     - reset row at ss_hot and ff_cold, nonlinearity of the second ramp at every corner (steps 3 and 4,
       pending).
   * - R4
     - An ordinary NMOS amplifier pair puts its common source at 0.63 to 0.82 V, at or above the gate
       level that M2 needs (0.44 to 0.80 V), so the loop loses its gain and Rout falls to 2.55 GOhm at
       tt and 0.36 GOhm at ss_hot.
     - high
     - The sizing enforces an input margin (Vgs of the input device minus Vsg of M2 at least
       4 Ut + 50 mV) and 50 mV of Vds above Vdsat for every amplifier device, at 0.10 and 0.80 V and
       every corner.
     - own rows amp_input_margin and amp_headroom from the op bench, output_resistance at 0.80 V at
       ss_cold and ff_cold (step 3, pending).
   * - R5
     - An RC filter on the gate of M1 slower than the ramp freezes its kT/C into the whole ramp,
       164 uV for 10 pF and 73 uV for 50 pF at 125 °C, and the noise bench would not see it.
     - high
     - No gate filter. The reference device runs at four times the current and width of M1. The
       mirror cell (ramp12_mirror) draws that ratio.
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
     - A count window of 5376 counts, and the offset reading at least three sigma above ``vstart``.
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
     - the reset and nonlinearity benches (step 3, pending).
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
     - Not built yet. The noise bench must state the longest calibration interval and add the 1/f
       noise between its reciprocal and the bench's lower frequency, for example as a constant
       random current per sample sized from the .noise fit.
     - noise row and the .noise comparison of R5 with the added low-frequency part (step 5, pending).
   * - S2
     - With the 16 comparator inputs spread over the span the load capacitance changes gradually
       (45 uV of residual from a 69 fF swing on 90 pF). With every input at one pedestal (one third of
       the span) all pairs switch together, giving 79 uV and a total of 189 uV against the 171 uV
       limit, and the full-scale crossing moves by about 0.5 mV between load patterns.
     - high
     - Not built yet. The ramp bench must run the load spread, all at one third and all at two thirds
       of the span and report the largest residual, and print the shift of the full-scale crossing.
     - nonlinearity row over the three load patterns and the load_pattern_shift stretch row
       (step 3, pending).
   * - S3
     - The ramp starts at ``vstart`` = 0.10 V, the lowest input. A comparator at minus three sigma
       (-20.4 mV for an NMOS pair) has already tripped when counting starts, so inputs from 0.10 to
       0.12 V all read count 0 and 0.10 V is wrong by 119 LSB after the offset is subtracted. The planned
       model test only asks for some code at 0.10 V.
     - high
     - Not built yet. ``vstart`` must lie at least three sigma of comparator offset below 0.10 V, the
       span 0.10 to 0.80 V keeps its 4096 counts, and the window grows to match. This changes the
       architecture and goes through its own review before the sizing takes it.
     - converter model test of corrected codes against ideal values, 0.10 V included, and the sizing
       input for ``vstart`` and the window (steps 3 and 7, pending).
   * - S4
     - ``vstart`` is described as the sink of a 0.34 uA charging current, but each reset also
       discharges the bank into it, about 90 pC with a peak near 0.5 mA. At ss_hot with 110 pF only
       about 270 Ohm of source resistance is left beside the switch, and with 1 kOhm the ramp is still
       1.3 mV from 0.10 V after 2 us. A bench with an ideal source passes.
     - high
     - Not built yet. The port table and datasheet must give the largest source resistance, peak
       current and charge per reset of ``vstart``, and the reset and nonlinearity benches must drive
       ``vstart`` through that resistance and measure settling against the unloaded level.
     - reset and nonlinearity benches with the stated source resistance (step 3, pending).
