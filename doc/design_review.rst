Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through it later.
Each row gives the failing case as found, its severity, the fix taken into the design, and the
test or run that covers it. Rows whose covering part is not built yet name that part, and the part
stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring-amplifier trip point moves with supply and temperature (about -56 mV at ss,
       1.71 V, -20 C and +57 mV at ff, 1.89 V, 85 C). Referred to a fixed VCM and multiplied by
       8 to 22 through the summing node, it drives the outputs into a rail.
     - high
     - C_AZ in series with each ring-amplifier input stores the trip point while the first
       inverter is shorted on itself during stage-1 sampling, so the summing node returns to VCM.
     - residue bench at ss and ff: cm_error_mv, out_min_v and out_max_v beside the settling and
       coefficient rows.
   * - R2
     - Separate p and n error-feedback capacitors store the output common mode and feed it back
       with a loop gain of 1.3 to 1.5, so charge injection grows to a rail in 20 to 30
       conversions.
     - high
     - Each C_RES2 and C_RES1 set is a floating pair whose far plates are joined, set to VCM only
       in reset. Only the differential residue is stored.
     - residue bench cm_carry (project row, at most 0.5), and the 40-conversion common-mode
       record of ``make cm-drift`` at ss and ff (doc/cm_drift.rst, revision a138c05: drift 0.63
       and 0.42 mV, where some phases from the 31st on sit 1.2 mV above, or 0.9 mV below, the
       rest, with no trend).
   * - R3
     - With 71 CDAC2 units, 2 % top-plate parasitic and a loop gain of 200, a reads 1.911, below
       1.9198. A shared large comparator on the CDAC2 top plate makes it worse, and a residue
       bench without that load reads high.
     - high
     - CDAC2 has 77 units (13 or more fixed). Stage 2 has its own small comparator (strongarm2),
       and the residue bench loads CDAC2 with it.
     - coefficient_a row on the residue bench, every corner and seed, with k1 printed beside it.
   * - R4
     - Fixed CDAC2 units that only attenuate drop a to 1.76. If they sample, the stage-2 LSB and
       the nominal gain coefficient differ from the first plan.
     - high
     - All 77 units sample the amplifier output. LSB2 is 20.8 mV, the span is +-0.665 V
       differential and the nominal gain coefficient is 851 at G = 16.
     - transfer benches print gain_coefficient and the stage-2 code range at the end levels
       (project rows: codes 1 to 62 only).
   * - R5
     - Wake-up, slewing and linear settling ended exactly at the 200 ns bound, so ss at -20 C
       misses it.
     - medium
     - The amplifier is enabled one tick before amplify, and settling is designed to end by
       150 ns at tt.
     - settling row at ss with three seeds, and settle_time_ns of the residue bench.
   * - R6
     - The stage-2 range budget was counted against the wrong span and with the wrong offset
       gain, leaving about 1.5 LSB2 of margin.
     - medium
     - The budget is kept in mV against the +-665 mV span, and auto-zero removes most of the
       ring-amplifier offset, leaving 94 mV of margin.
     - transfer runs at +-0.9 FS (stage-2 code range rows), and the model bench's
       overload_count: no stage-2 top or bottom code in 256 conversions at +-0.9 FS and in the
       16384-conversion -1 dBFS record, with stage-1 comparator offsets of +6 and -6 mV (3 sigma),
       at tt, ss and ff with three seeds each (0 in the CI run of revision ed32b39).
   * - R7
     - data_out and its stated unit differed by a factor of 16, and the formula dropped four
       fraction bits of the shaped stage-2 term.
     - medium
     - data_out = 512 D1 + D2 gain_coefficient / 64, truncated once, in 1/16 of a 10-bit LSB.
     - tests/recombination (gain_coefficient 1000, D1 = 3, D2 = 5 gives 1614) and the span of the
       end levels in both transfer benches (14746 codes within 32).
   * - R8
     - The CI time estimate of 35 to 40 minutes on 8 cores rests on an optimistic
       whole-converter level time.
     - high
     - The level time is measured in every whole-converter run and printed (cpu_s). A level over
       5 minutes is treated as a problem of the simulation set-up.
     - cpu_s of transfer_tt and the bench times of a whole signoff run, in the README.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The levels -0.72, -0.36, 0, 0.36 and 0.72 V give D1 and residues both proportional to the
       input, so a dead residue stage, a wrong G or a wrong coefficient leaves the averages on a
       straight line. mid_error_lsb and the typical linearity rows then pass.
     - high
     - Both transfer benches print span_error_codes, the distance of the end-average span from
       14746 codes, held to 32 codes by a project row. The inner typical levels are moved off the
       D1 pattern to -0.48125, 0.025 and 0.41875 FS (-0.385, 0.02 and 0.335 V).
     - span_error_codes rows of transfer_tt and transfer.
   * - S2
     - The frozen auto-zero noise of C_AZ was missing from the noise budget. A 5 fF gate with a
       20 fF C_AZ alone gives 1.06e-7 V^2 in band, more than the whole 64 dB budget.
     - high
     - C_AZ is sized from its noise as well as from the gate ratio: 24 units a side, about
       5e-9 V^2 in band at 85 C and cap_low. The model carries it as a named term.
     - model bench: inband_auto_zero_v2 at tt, ss and ff with three seeds each, -1.2e-09 to 3.9e-09 V^2 in
       the CI run of revision ed32b39 (.noise estimate of the C_AZ sampling network, two samples
       referred to the residue with 136/128), beside the sndr row.
   * - S3
     - The start-up figure compares the second amplify phase with its own end, so an amplifier
       that never starts, or sits at a rail, reads 0 mV and passes.
     - high
     - The start-up bench takes its final value from a normally started run with the same
       input, corner and seed, and measures the second amplify phase after the ramp has ended.
     - startup row.

Review of the landed design
---------------------------

The landed netlists and waveforms were read once more, and the findings N1 to N6 of that reading
were worked before the corners were closed and the residue stage was drawn. Rows whose covering run
is outside CI name the make target that repeats it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring amplifiers were enabled a tick before amplify with C_F's output plate still at
       vcm, so for that tick the loop was open and the outputs went to 0 V and 1.8 V before C_F
       landed on them.
     - medium
     - The output stage of each ring amplifier is enabled by amp, not en, and the outputs are
       held at vcm until amp, so C_F closes onto vcm. The first two stages still wake a tick
       early. settle_time_ns at ss over three seeds read 54 to 69 ns before and 54 to 72 ns
       after (schematic, 2 ns trapezoidal set-up), so the rail excursion had not set the
       settling time.
     - residue bench settle_time_ns and the settling row.
   * - L2
     - Several phase lines made and broke on one clock edge (up1/dn1 against smp1, up2/dn2 and
       smp2 against cm2, cm1/cm2 against up/dn, and the C_RES resets against amp and fb1a/fb1b),
       so driver skew joined vcm to a reference, the input or a summing node. The smallest gap
       on the transistor drivers was -557 ps at ss and -452 ps at ff.
     - medium
     - Every line that takes over a node makes half a tick after the line that it replaces has
       broken, from a rising-edge and a falling-edge flop. The smallest gap is now 15.06 ns at
       ss and 15.16 ns at ff.
     - phases bench, project row phase_break_before_make (at least 100 ps at ss and ff).
   * - N1
     - With the trapezoidal rule and a 2 ns step the residue deck carried a 0.2 mV two-step
       sawtooth, and gear at 2 ns would damp a real ring. At reltol 1e-4 the trapezoidal rule
       also read a 0.1 % low (1.9674 against 1.9694 from either method at reltol 1e-5).
     - medium
     - The residue and start-up decks run with gear, and a paced capacitor pair holds the step
       under 50 ps from 190 ns into each measured amplify phase to its end, where the step is
       printed as window_step_ps (30 to 31 ps). On the stage before C4, with both dead zones
       shorted, period 0 at tt gave the same ring in the settling window with this set-up as
       with a 50 ps step throughout (0.367 mV differential, 2.86 mV common mode, excited by the
       opening of the CDAC2 top plates), and the amplifier did not ring on its own (schematic).
       With the wider second stage of C4 and the gates of the output devices shorted it rings
       at tt: tail_pp_mv 14 to 35 mV and cm_tail_pp_mv 109 to 122 mV over three seeds, with
       window_step_ps 29.6 (``make dead-zone-check``, schematic, revision a138c05).
     - rows residue_solver_step and startup_solver_step (at most 50 ps); ``make
       dead-zone-check``.
   * - N2
     - residue.spice held the wire-load estimates of the routes to CDAC1 and CDAC2, which the
       extraction of the drawn cell would have dropped.
     - medium
     - The route estimates (5 fF on each summing node, 10 fF on each output and CDAC2 top plate)
       are in adc.spice and in the residue, start-up benches, and residue.spice and the ring
       amplifier keep none. a at ss over three seeds read 1.9327 to 1.9734 before the move and
       1.9327 to 1.9735 after (schematic).
     - coefficient_a row on the extracted stage.
   * - L3
     - On the drawn stage the phases bench read -564 ns at ss and ff in the clean-clone CI run of
       revision 739881e: about 0.45 ns dips of inverted phase lines through 90 % of vdd when the
       neighbouring track in the column switches (cs2 beside rst1b_b, 19 fF), which the bench
       counts as a make (doc/failures/phase_crosstalk.rst).
     - medium
     - Each phase line in the column and over the array now runs beside its own complement, a
       supply or one of seven vssa screens only; the largest coupling between lines of different
       phases fell from 25 fF to 0.36 fF. The phases bench on the redrawn stage reads 10,859 ps
       at ss and 12,457 ps at ff (amp breaking before rst2 makes on the C_RES2 plates), in a run
       outside CI (signoff sim, build/lead/ph_ss and ph_ff) and in the clean-clone CI run of
       revision 77a7f70. a without mismatch on the redrawn stage reads 1.9414, 1.9377 and 1.9413
       at tt, ss and ff (1.9413, 1.9380 and 1.9413 before), so the 30-seed mismatch record, made
       before the screens, was not rerun.
     - phases bench, project row phase_break_before_make.
   * - N5
     - The spec check took 1945 s on 8 cores before any layout, and the drawn stage, the 50 ps
       solver step and the faults add to it.
     - medium
     - The two configurations run side by side, the faults are aimed at the comparator bench and
       at the residue bench of the drawn stage, and the transfer benches take G from a one-period
       run. The swdrv cut would remove 10 of 516 devices and was not taken. The clean-clone
       ``.ci/run`` of revision 739881e took 2967 s, and that of revision 77a7f70, with the
       phase-line screens, 3660 s (doc/failures/level_time.rst). With the model, the logic
       benches, the flow and two more faults, revision 8984690 took 5706 s in ``make test``, 1679 s
       of it in the faults check of signoff/rigshape.toml after every bench had ended, most of
       that in the nine model runs of the MSB fault, which signoff ran two at a time. Revision
       4c18539 moved the coefficient run of the model and transfer benches to the default
       tolerance and a 5 ns print step, which cut its CPU time by about 40 %. Its clean-clone
       ``.ci/run`` took 5479 s in ``make test`` and met every row that ran, but the residue bench
       at ff seed 3 and the three runs of the layout fault passed the default 30-minute time-out
       under the load of the whole run (19 and 18 minutes in the run of 8984690). The residue and
       start-up benches now allow 60 minutes a run. The clean-clone ``.ci/run`` of revision
       ed32b39 took 3572 s (59.5 minutes) and ended SIGNOFF PASS in both configurations, with
       166 passed, 0 failed; its longest residue run took 1306 s and the layout fault's runs
       1249 to 1314 s.
     - the README's CI wall time.
   * - N6
     - Over 30 seeds a spread with a sigma of 0.0091 at ss against 0.0038 at tt, and a and k1
       moved against each other.
     - high
     - The lvt sharing switches had about 0.1 V of overdrive at ss, 1.71 V, -20 C, so the share
       of e2 followed their threshold mismatch (doc/failures/coefficient_spread.rst). They are
       native nmos now. ss seeds 1 and 3 read a = 1.9735 and 1.9327 before and 1.9745 and
       1.9744 after (schematic). Over 30 seeds of the drawn stage the sigma of a is 0.0040,
       0.0026 and 0.0033 at tt, ss and ff, and its mean lies at least 5.1 sigma inside both
       limits (extracted).
     - ``make mismatch`` (doc/mismatch.rst).
   * - P1
     - The native sharing switches conducted while the CDAC2 top plates floated near ground
       after power-up, and the start-up row read 1.57 mV at tt.
     - medium
     - The control holds the CDAC2 top plates at vcm in reset (doc/failures/power_up.rst). The
       start-up row reads 0.24, 0.24 and 0.09 mV at tt, ss and ff (schematic).
     - startup row.
   * - E1
     - The drawn stage read a = 1.998 to 2.007 and a gain of 14.8 at tt, because Magic
       extracts about 1.4 fF of plate fringe a MIM unit that the kit's model leaves out, and
       the C_RES2 plates carry 22 fF of wiring.
     - high
     - Fringe estimates of 1.45 fF a unit in the undrawn CDACs, C_RES2 cut to 19 units a side,
       and vssa shields that cut the coupling of the floating pairs from 3.2 to 0.6 fF (res2p to
       res1ap) and from 5.7 to 0.7 fF (res1bp to feedp) (doc/failures/extraction.rst). The drawn
       stage reads a = 1.941, 1.938 and 1.941 and a gain of 15.88, 15.89 and 15.81 at tt, ss and
       ff without mismatch (extracted).
     - coefficient_a and coefficient_a_drawn rows on the extracted stage.
   * - C1
     - At ss with low res and cap, 1.89 V and -20 C the dead zone of the ring amplifiers nearly
       closed and the common-mode loop rang through amplify: cm_tail_pp_mv 4.24 against at
       most 2 (schematic, crossed-corner run).
     - high
     - The dead-zone resistors were raised from 20 to 24 kohm each (L 22.1 um), which opened the
       dead zone where the bias current is low (doc/failures/dead_zone.rst). The same crossing
       read 1.34 mV after (schematic). With the wider second stage of C4 they are 6 kohm.
     - ``make crossed`` (doc/crossed_corners.rst), extracted stage.
   * - C2
     - At ff with high res and cap, 1.71 V and 85 C the dead zone grew to 0.84 V and swallowed
       the loop gain: settle_error_mv 1.59 with settling done 189 ns into amplify, and 14.7 mV
       at the same crossing at 1.89 V (schematic).
     - high
     - An lvt nmos with its gate on its drain clamps drive_p to drive_n in each ring amplifier,
       so the dead zone stays under about 0.58 V. The crossing read 0.50 mV, done 141 ns into
       amplify, and 0.41 mV at 1.89 V (schematic). The drawn stage missed there again (C3).
     - ``make crossed`` (doc/crossed_corners.rst), extracted stage.
   * - C3
     - On the drawn stage of revision 739881e two fast crossings still missed: at ff, 1.89 V,
       -20 C settle_error_mv 7.53, tail_pp_mv 2.39, a 1.874, and at ff with high res and cap,
       1.71 V, 85 C settle_error_mv 4.96, a 1.884 (extracted), and the start-up bench read 5.56
       and 2.97 mV there. The output overshot by about half its step and crawled back inside a
       dead zone of 0.52 V.
     - high
     - A 20 um clamp met the high-res crossing (0.45 mV, a 1.930) and brought the cold one to
       4.45 mV in netlist probes (doc/failures/dead_zone.rst), and was not drawn. Both crossings
       are met since the change of C4 (0.27 and 0.65 mV, a 1.944 and 1.931, revision a138c05).
     - ``make crossed`` (doc/crossed_corners.rst).
   * - C4
     - Seed 1 at ff, low res and cap, 1.71 V, -20 C read 5.44 mV and a 1.910, the output stage
       idling at 0.36 uA (extracted).
     - high
     - Second stage twice as wide, 2 x 6 kohm, output devices 4 and 2.5 um.
     - project rows at ff_1v71_m20c, three seeds.
   * - N3
     - A layout slip that LVS passes: a summing-node strap drawn beside an output line adds
       about 3.9 fF from inp to outp and from inn to outn, in parallel with C_F.
     - medium
     - Kept as a planted fault (tests/faults/summing_node_beside_output.patch), a patch to a copy
       of layout/residue.tcl. The coefficient falls by 2 to 3 %, below the lower limit.
     - faults check of signoff/residue.toml: row coefficient_a_drawn on the extracted stage at
       tt, ss and ff.
   * - N3
     - A C_RES1 alternation on the wrong period changes the decisions, but every data_out is still
       the exact recombination of those decisions, so a bench that checks only the words passes.
     - medium
     - The logic bench checks all 53 phase lines and data_valid on both clock edges against a
       schedule written apart from control.sv, beside every word. Kept as a planted fault
       (tests/faults/cres1_alternation.patch): each C_RES1 set takes the error in the period in
       which it is on the top plates. With it applied the bench reads phase_failures = 2600 and
       word_failures = 0.
     - faults check of signoff/rigshape.toml: row logic_bench.
   * - N4
     - A four-conversion average of the transistor output keeps up to 0.42 LSB of shaped stage-2
       error, so two exact models could disagree by 0.83 LSB.
     - medium
     - The model's level is the mean of 256 conversions after the first eight, transfer_tt prints
       the bound (model_error_bound_lsb, 0.42 LSB) beside model_error_lsb, and the model replays
       the transistor's decisions and fed-back errors to compare the residue-stage output of the
       same conversions.
     - model_agreement row: 0.35 LSB, residue_difference_mv 2.3, in the CI run of revision
       ed32b39.
   * - F2
     - A schematic slip in an undrawn cell that only the model sees: the CDAC1 MSB drawn with 51
       units in place of 52.
     - medium
     - Kept as a planted fault (tests/faults/msb_unit_short.patch). The model's weight of bit 0
       falls from 0.3250 to 0.3215 V and its SNDR to 46.5 to 46.9 dB.
     - faults check of signoff/rigshape.toml: row sndr at tt, ss and ff with three seeds each.
   * - F1
     - A schematic slip in a cell that stays undrawn: the precharge device of latch node xn in
       the stage-1 StrongARM drawn with its drain on dp, the drain of the input pair, so xn
       precharges only to a threshold below vdd.
     - medium
     - Kept as a planted fault (tests/faults/precharge_on_wrong_node.patch). The comparator
       bench reads failures = 2 at tt, ss and ff with it applied.
     - faults check of signoff/rigshape.toml: row comparator_decisions.

Review of the second cut's plan
-------------------------------

The plan for the second cut was reviewed in the same way. Its findings on the ring amplifier, the
wake-up and power-down (T1 to T4) belong to parts that are not built yet and get their rows with
those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - The first cut used at most 8 x 59.5 = 476 core-minutes under a load that doubled each run's
       time, about 216 core-minutes at single-run speed, so it would take 108 minutes on 2 cores
       with perfect packing, and the second cut adds wake-up levels, power-down transients, model
       tones and DWA devices.
     - medium
     - Each configuration gets its share of the cores through ``signoff run -j``, and a command
       bench starts its further simulations only on the tokens of a pool, so no more simulations
       run than there are cores. The level, residue, start-up and cdac decks and the model's block
       runs were made cheaper by their set-ups with every judged figure kept (the levels kept
       every word), the layout fault reruns the model's coefficient run in place of the residue
       deck, and CI prints the CPU of every bench, whose budget doc/failures/level_time.rst gives.
       The level could not be cut below 370 s at full load without changing words, so the
       budgets of the run of revision 630b4b2 added up to 313.5 core-minutes, over the 200 of the
       plan. The run of revision 677e208, on a machine that ran the same decks 2.4 to 3.1 times
       faster, gives budgets of 102.0 core-minutes. No run on 2 cores has been made.
     - the CPU and wall time printed by ``.ci/run``: 86.0 core-minutes and 927 s on 8 cores in
       the clean-clone run of revision 677e208, at most 8 simulators alive at once.
