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
       record of ``make cm-drift`` at ss and ff (doc/cm_drift.rst: drift 0.03 and 0.04 mV).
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
     - transfer runs at +-0.9 FS (stage-2 code range rows). The model's overload count at
       -1 dBFS with 3 sigma offsets waits for the model (signoff/pending, model).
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
       5e-9 V^2 in band at 85 C and cap_low. The model will carry it as a named term.
     - the model's noise terms (signoff/pending, model).
   * - S3
     - The start-up figure compares the second amplify phase with its own end, so an amplifier
       that never starts, or sits at a rail, reads 0 mV and passes.
     - high
     - The start-up bench takes its final value from a normally started run with the same
       input, corner and seed, and measures the second amplify phase after the ramp has ended.
     - startup row.
