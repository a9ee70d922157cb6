rigshape telemetry ADC
======================

rigshape is an ADC macro for a power-management chip in SKY130 at 1.8 V. It samples the sensed
rail voltage and inductor current at 1 MS/s and resolves a 62.5 kHz band at an oversampling ratio
of 8. The input is differential with a full scale of 1.6 V peak-to-peak.

The converter is a two-stage pipelined SAR with second-order error-feedback noise shaping. Stage 1
samples the input on the bottom plates of a 128-unit MIM CDAC and resolves 5 bits in six
decisions, one of them redundant. A pseudo-differential pair of self-biased ring amplifiers with
auto-zero amplifies the stage-1 residue by G = 16 onto a 77-unit stage-2 CDAC, which resolves
6 bits. The stage-2 error e2 is charge-shared onto C_RES2 and onto one of two alternating C_RES1
sets and fed back, which gives the noise transfer function

.. math::

   NTF(z) = \frac{1 - a z^{-1} + z^{-2}}{G}, \qquad a = 2\cos\frac{\pi}{8\sqrt{3}} = 1.949

The zeros of the NTF sit inside the signal band. Stage-2 quantization and comparator noise are
pushed out of band, and the sampling network and the ring amplifiers set the SNDR. The coefficient
a is a capacitor ratio and is not trimmed. The stage gain G is trimmed digitally through the
gain_coefficient input. The control logic generates every phase, runs both searches and forms the
output word.

Every capacitor in the signal path is a whole number of one MIM unit (cap_mim_m3_1, 3 um by 3 um,
about 19.8 fF at tt), so the ratios hold where the edge term moves.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Capacitor
     - Units a side
     - Sets
   * - CDAC1
     - 128
     - sampling and the stage-1 DAC, six sub-binary weights
   * - C_F
     - 8
     - the stage gain, G = 128/8 = 16 before parasitics and finite gain
   * - C_RES2, floating pair
     - 19
     - the coefficient a, with CDAC2 and its top-plate parasitic
   * - C_RES1, each of two sets, floating pairs
     - 12
     - the coefficient of e2[n-2]
   * - CDAC2
     - 77
     - the stage-2 DAC (64 units switch, all 77 sample), so LSB2 is 20.8 mV
   * - C_AZ
     - 24
     - offset storage of each ring amplifier's first inverter

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - differential input, 1.6 Vppd full scale, common mode at vcm
   * - vrefp, vrefn, vcm
     - analog in
     - references of 1.3 V, 0.5 V and 0.9 V
   * - vdda, vssa
     - supply
     - analog supply, 1.8 V
   * - vddd, vssd
     - supply
     - logic supply, 1.8 V
   * - clk
     - in
     - conversion clock, 32 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - gain_coefficient[11:0]
     - in
     - weight of one stage-2 code, see Output word
   * - data_out[15:0]
     - out
     - output word, see Output word
   * - data_valid
     - out
     - high for one clock when data_out is updated

Every analog switch inside the macro is driven from its logic line through a CMOS driver, so the
control needs no analog-level outputs.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - vdda
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - vddd
     -
     - 1.8 V
     -
   * - Ambient temperature
     - -20 C
     - 27 C
     - 85 C
   * - vrefp
     -
     - 1.3 V
     -
   * - vrefn
     -
     - 0.5 V
     -
   * - vcm and input common mode
     -
     - 0.9 V
     -
   * - clk
     -
     - 32 MHz
     -
   * - Sample rate
     -
     - 1 MS/s
     -
   * - Full-scale input
     -
     - 1.6 Vppd
     -

Clock and references come from outside the macro. The results below were simulated with the input
driven through 500 ohm per side, each reference through 10 ohm and clk with 1 ns edges. Every result is taken at the tt, ss and ff corners below unless
its row names others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - -20 C
     - high
   * - ff
     - ff
     - 1.89 V
     - 85 C
     - low
   * - ff_1v71_m20c
     - ff
     - 1.71 V
     - -20 C
     - low

ff_1v71_m20c is a crossing of the supply and temperature ranges at which the output stage of the
ring amplifiers carries the least current. It holds the settling and coefficient rows with three
seeds, and the start-up row.

Timing
------

A conversion takes 32 periods of clk (ticks of 31.25 ns). Stage 2 works on the previous sample
while stage 1 samples and converts the next one. The phases of one conversion are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Ticks
     - Stage 1 (sample n)
     - Stage 2
     - Residue stage
   * - 0 to 7
     - samples the input
     - converts sample n-1
     - first inverters auto-zero onto C_AZ
   * - 8 to 19
     - six decisions, two ticks each, with a C_RES1 set on the top plates
     - shares its error onto C_RES2 (ticks 9 to 10) and a C_RES1 set (ticks 11 to 12)
     - off
   * - 20
     - last DAC update
     - idle, CDAC2 reset
     - enabled
   * - 21 to 28
     - amplify (250 ns)
     - samples the amplifier output
     - C_F closed, C_RES2 on the summing nodes
   * - 29 to 31
     - C_RES1 set released and reset
     - starts converting sample n
     - off, C_RES2 reset

The input is held when the CDAC1 top plates open, half a tick before the end of the sampling
window. The stage-2 code of sample n is known at tick 9 of the following conversion, and data_out
takes the word of sample n one tick later. data_valid is high for that one clock. After reset
data_valid first rises in the third conversion.

The start-up row was simulated with the control in reset during a 10 us ramp of vdda and the
references. rst_n should therefore be held low until the supplies and references have settled. In
reset the control holds the error-feedback capacitors and the CDAC2 top plates at vcm.

Output word
-----------

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Signal
     - Format
     - Meaning
   * - gain_coefficient[11:0]
     - unsigned
     - weight of one stage-2 code in 1/1024 of a 10-bit LSB. Nominal is
       round(1024 x 1024 / (77 G)), which is 851 at G = 16. The trimmed value is written by the
       trim procedure below.
   * - data_out[15:0]
     - two's complement
     - 512 D1 + D2 gain_coefficient / 64, truncated once, in 1/16 of a 10-bit LSB. D1 is the
       stage-1 result and D2 the stage-2 code (-32 to 31).

A full-scale sine (0.8 V differential peak) spans +-8192 codes of data_out, and 16384 codes
correspond to 1.6 V. FS in the results means the 0.8 V differential half range.

Results
-------

Every result comes from ``signoff run signoff/rigshape.toml`` and ``signoff run
signoff/residue.toml`` in the clean-clone CI run of revision 677e208, each row against the specification's limit. The run
column names the bench and the configuration that holds the row. Model means the real-number
model in Verilator, whose parameters come from block runs at the same corner and seed. Extracted
means that the residue stage is the extracted netlist of its layout, while the CDACs, comparators
and switch drivers around it are schematic. Seeds are the fixed mismatch seeds of the row. Every
row is taken after G trim, with the coefficient that the trim procedure picks on the model at the
same corner and seed.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 12 18 20

   * - Row
     - Limit
     - Result
     - Netlist
     - Corners
     - Run
   * - Residue settling, 200 ns into amplify
     - at most 2 mV
     - 0.32 to 0.61 mV
     - extracted
     - tt, ss, ff, 3 seeds
     - residue bench, rigshape
   * - Residue settling at ff, 1.71 V, -20 C (project row)
     - at most 2 mV
     - 0.48 to 0.58 mV
     - extracted
     - ff_1v71_m20c, 3 seeds
     - residue bench, rigshape
   * - Residue settling, drawn stage
     - at most 2 mV
     - 0.37 to 0.47 mV
     - extracted
     - tt, ss, ff
     - residue bench, residue
   * - Differential ringing, last 25 ns of amplify
     - at most 1 mV peak-to-peak
     - 0.0022 to 0.21 mV
     - extracted
     - tt, ss, ff, 3 seeds
     - residue bench, rigshape
   * - Common-mode ringing, last 25 ns of amplify
     - at most 2 mV peak-to-peak
     - 0.0088 to 0.27 mV
     - extracted
     - tt, ss, ff, 3 seeds
     - residue bench, rigshape
   * - Error-feedback coefficient a
     - 1.9198 to 1.9782
     - 1.9348 to 1.9443
     - extracted
     - tt, ss, ff, 3 seeds
     - residue bench, rigshape
   * - Error-feedback coefficient a at ff, 1.71 V, -20 C (project row)
     - 1.9198 to 1.9782
     - 1.9398 to 1.9458
     - extracted
     - ff_1v71_m20c, 3 seeds
     - residue bench, rigshape
   * - Start-up after a slow supply ramp
     - at most 2 mV
     - 0.10 to 0.30 mV
     - extracted
     - tt, ss, ff, ff_1v71_m20c
     - startup bench, rigshape
   * - Typical transfer, monotonic steps
     - 0 non-monotonic steps
     - 0
     - extracted
     - tt
     - transfer_tt, rigshape
   * - Typical transfer, end-point linearity
     - at most 1.5 LSB
     - 0.34 LSB
     - extracted
     - tt
     - transfer_tt, rigshape
   * - Transfer at every corner, middle level
     - at most 2 LSB
     - 0.000 to 0.383 LSB
     - extracted
     - tt, ss, ff, 2 seeds
     - transfer, rigshape
   * - Analog power
     - at most 120 uW
     - 60.3 uW
     - extracted
     - tt
     - transfer_tt, rigshape
   * - Analog power, stretch
     - at most 70 uW
     - 60.3 uW
     - extracted
     - tt
     - transfer_tt, rigshape
   * - Model agreement
     - at most 1 LSB
     - 0.36 LSB
     - model and extracted
     - tt
     - transfer_tt, rigshape
   * - SNDR, -1 dBFS tone, 62.5 kHz
     - at least 64 dB
     - 65.8 to 66.8 dB
     - model
     - tt, ss, ff, 3 seeds
     - model bench, rigshape
   * - SNDR, stretch
     - at least 72 dB
     - 65.8 to 66.8 dB (missed)
     - model
     - tt, ss, ff, 3 seeds
     - model bench, rigshape
   * - Logic bench failures
     - 0
     - 0
     - RTL and model
     - tt
     - logic, rigshape
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - tt
     - reset, rigshape
   * - Routing violations of the control
     - 0
     - 0
     - routed control
     - one routing
     - flow, rigshape
   * - Setup slack, slow corner
     - at least 0 ns
     - 2.346
     - routed control
     - slow, 5 % derate
     - flow, rigshape
   * - Hold slack, slow corner
     - at least 0 ns
     - 0.293
     - routed control
     - slow, 5 % derate
     - flow, rigshape
   * - Setup slack, fast corner
     - at least 0 ns
     - 6.488
     - routed control
     - fast, 5 % derate
     - flow, rigshape
   * - Hold slack, fast corner
     - at least 0 ns
     - 0.100
     - routed control
     - fast, 5 % derate
     - flow, rigshape

The settling rows measure the largest distance of the differential output from its final value
between 200 ns and the end of the 250 ns amplify phase after a full-scale step. The transfer rows
average the last 4 of 6 conversions at each DC level. The typical transfer uses five levels across
+-0.9 FS and measures the inner three against the line through the outer two. The corner transfer
uses -0.9, 0 and +0.9 FS. LSB means a 10-bit LSB. Stretch rows are reported and do not gate the
release.

ngspice has no periodic noise analysis and its devices are silent in transient. The noise terms
of the model are therefore estimates from .noise analyses of the blocks, and the SNDR rows are
estimates as well. In the same run the largest in-band terms at -1 dBFS were the ring amplifiers
(4.3e-08 to 5.8e-08 V^2, mostly flicker noise of their first inverters) and the CDAC1 sampling network
(5.8e-10 to 6.6e-09 V^2). The frozen auto-zero noise of C_AZ (-1.6e-09 to 4.5e-09 V^2) and the other terms lay
within the resolution of one record, a few 1e-9 V^2. With every noise term
off the model reads 78.9 to 85.5 dB. No stage-2 top or bottom code occurred at +-0.9 FS or in the
-1 dBFS record with 3 sigma stage-1 comparator offsets. The trim picked gain_coefficient 858 to 865
over the corners and seeds.

The residue bench was also run, without mismatch, at the 13 crossings listed in Crossed corners,
on the extracted stage of revision a138c05. Every row of the residue, start-up, comparator and
cdac benches is met at each of them, ff at 1.89 V and -20 C and ff with high resistors and
capacitors at 1.71 V and 85 C among them, where the earlier stage missed the settling row. ff at
1.71 V and -20 C, which that run does not include, is the corner ff_1v71_m20c above, and reads 0.48
to 0.58 mV of settling error and a of 1.9398 to 1.9458 over its three seeds in the same CI run, and
at most 0.64 mV and a of 1.9339 to 1.9579 over 30 seeds (Residue stage over 30 mismatch seeds).
Dead zone at crossed corners gives the misses of the earlier stage, their cause and the fix.

Power and area
--------------

The analog power is 60.3 uW at tt and 1 MS/s. It contains vdda and the charge drawn from the
three references, averaged over whole conversions. The power of the control logic on vddd is not
reported.

Only the residue stage is drawn. It contains both ring amplifiers with their C_AZ, C_F, C_RES2,
both C_RES1 sets, the common-mode feedback and their switches, and covers 22,788 um2 (residue.area_um2 in the same run). The area of
the whole macro is not known until the other blocks are drawn.

Gain trim
---------

The residue stage gain G moves with process and mismatch. A gain_coefficient that does not match
it leaves a step in the transfer at every stage-1 transition. The trim procedure estimates the
weight of one stage-2 code from the jumps of D2 where D1 changes along a slow DC staircase, and
writes gain_coefficient.

The staircase is captured with gain_coefficient set to 64, where data_out is exactly 512 D1 + D2,
so D1 and D2 follow from each word (D1 = floor((data_out + 256) / 512), D2 = data_out - 512 D1).
The capture holds one line a conversion with the step index, D1 and D2 (``step d1 d2``). Steps
ascend one at a time, and every step holds the same number of conversions, two or more. The
staircase must have at least 16 steps and cross at least 8 stage-1 codes. The procedure is run as::

   tclsh scripts/trim.tcl CAPTURE -out FILE

and prints gain_coefficient, the trimmed gain and the number of stage-1 transitions. FILE receives
gain_coefficient alone. The procedure refuses a capture that is truncated, holds steps out of
order, or is too coarse to separate the stage-1 transitions from the input slope. It also refuses
a staircase whose output falls from one step to the next by more than one stage-2 code plus four
standard errors, and a coefficient outside 1 to 4095.

In verification the staircase (487 steps from -0.95 to +0.95 FS, 16 conversions kept a step) is
applied to the model at the corner and seed of each run, and the transistor rows use the
coefficient that it returns.

Plots
-----

The plots were made by ``make plots`` (scripts/plots.tcl) from the run folders of the clean-clone CI
run of revision 677e208. The settling waveform comes from a fresh run of the residue deck of that
run at the corner with the largest settling error, and the layout plot by ``make layout-plot``
from the same revision.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model with a -1 dBFS tone, at the corner and seed with the lowest SNDR.
   The dashed line is the 62.5 kHz band edge. Power is single-sided per bin of a 16384-point
   record.

.. figure:: plots/transfer.png

   Typical transfer on transistors at tt. Each point is the distance of a level average from the
   line through the two end levels, with the model's levels beside them where they were run.

.. figure:: plots/residue_settling.png

   Differential output of the extracted residue stage through the first amplify phase after the
   full-scale step, at the corner with the largest settling error. The second axis gives the
   distance from the final value and marks the 2 mV bound from 200 ns.

.. figure:: residue_layout.png

   Layout of the residue stage.

.. figure:: control_layout.png

   The conversion control after the kit's stock OpenROAD flow (sky130hd).
