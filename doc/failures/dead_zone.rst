Dead zone at crossed corners
============================

The residue bench was run, without mismatch, at the 13 crossings of process, supply, temperature
and passives that sweeps/crossed.toml lists (``signoff sim sweeps/crossed.toml residue`` on the
schematic, one run a crossing). That list leaves out ff at 1.71 V and -20 C, tt at the ends of
the supply and temperature ranges, and ss at 1.89 V with high res and cap. Two crossings of
transistor and resistor corners failed, and a third case beyond the list was probed to see how
far the fault reached.

.. list-table:: Residue bench before the fix, schematic
   :header-rows: 1

   * - Crossing
     - Figure
     - Limit
   * - ss, low res and cap, 1.89 V, -20 C
     - cm_tail_pp_mv 4.24
     - at most 2
   * - ff, high res and cap, 1.71 V, 85 C
     - settle_error_mv 1.59, settling done 189 ns into amplify
     - at most 2 (0.4 mV of margin)
   * - ff, high res and cap, 1.89 V, 85 C (probe only)
     - settle_error_mv 14.7
     - at most 2

Cause
-----

The dead zone of each ring amplifier is the bias current of its second stage times the two poly
resistors between the gates of the output devices. The current follows the transistor corner and
the resistance follows the resistor corner, so the two move apart at the crossings. At ss with low
res the dead zone nearly closed, the output stage ran in class A and the common-mode loop, which
sees both output stages at once, rang for the whole amplify phase. At ff with high res the dead
zone grew to 0.84 V, wider than the swing that the second stage can give while the loop is still
far from settled, so the loop gain was swallowed and the last part of settling crawled.

Fix
---

The two resistors were raised to 24 kohm each (L 18.4 to 22.1 um), which opened the dead zone
where it was closing, and an lvt nmos with its gate on its drain clamps drive_p to drive_n, so the
dead zone cannot grow past one threshold of about 0.58 V where the current and the resistance are
both high. The change under Output stage at the cold fast crossings later cut the resistors to
6 kohm each.

.. list-table:: Residue bench after the 24 kohm resistors and the clamp, schematic
   :header-rows: 1

   * - Crossing
     - Figure
   * - ss, low res and cap, 1.89 V, -20 C
     - cm_tail_pp_mv 1.34
   * - ff, high res and cap, 1.71 V, 85 C
     - settle_error_mv 0.50, settling done 141 ns into amplify
   * - ff, high res and cap, 1.89 V, 85 C (probe only)
     - settle_error_mv 0.41, dead zone 0.58 V

At tt, ss and ff with two seeds each the clamped stage stayed stable (tail_pp_mv at most 0.085,
cm_tail_pp_mv at most 0.11) and ff settled 55 to 59 ns into amplify (schematic). The drawn stage
at every crossing of the list is in the crossed-corner table (``make crossed``).

On the drawn stage
------------------

The crossed-corner run of the extracted stage of revision 739881e (``signoff sim
sweeps/crossed.toml residue``, the residue stage as ``make layout`` drew it) still missed at two
crossings where the transistors are fast, although the locked ff corner (1.89 V, 85 C, low res and
cap) settled with 0.38 mV:

.. list-table:: Residue bench, extracted stage, crossed-corner run
   :header-rows: 1

   * - Crossing
     - settle_error_mv
     - tail_pp_mv
     - a
   * - ff, low res and cap, 1.89 V, -20 C
     - 7.53
     - 2.39
     - 1.874
   * - ff, high res and cap, 1.71 V, 85 C
     - 4.96
     - 0.78
     - 1.884

The start-up bench missed at the same two crossings (settle_error_mv 5.56 and 2.97 mV against at
most 2). Every other crossing of that run met every row of the four benches. That run has no
mismatch and leaves out the crossings named at the top of this page.

The waveforms of a rerun of the same decks with the drive nodes saved show no ring. In the second
conversion at ff, 1.89 V, -20 C the differential output overshoots to 237 mV within 8 ns of amp
against a final 150 mV, and then crawls back with a time constant of about 100 ns, still moving at
the end of amplify. The clamp holds drive_p to drive_n at 0.52 V there, because the lvt threshold
is highest when cold, and with that dead zone both output devices are nearly off while the loop is
still 50 mV from its end, so only their weak current pulled the output back. The schematic did not
show it: the drawn stage adds wiring on the drive and output nodes, which slows the output stage
and lets the first two stages, fastest at ff and cold, drive it further past its end.

Attempts, each run on the extracted netlist of the crossed-corner run with only the clamp's width
changed in it (rerun of the decks in build/probe, outside CI):

.. list-table::
   :header-rows: 1

   * - Clamp
     - ff, 1.89 V, -20 C: settle_error_mv, a
     - ff, high res and cap, 1.71 V, 85 C: settle_error_mv, a
   * - W 2 um (as drawn)
     - 9.91, 1.854
     - 5.57, 1.880
   * - W 6 um
     - 7.45, 1.875
     - 2.02, 1.913
   * - W 20 um
     - 4.45, 1.902
     - 0.45, 1.930

The reruns of the unchanged decks read 9.91 and 5.57 mV where the crossed-corner run read 7.53 and
4.96 mV. The only difference in the deck is the list of saved nodes; why that moves the figure was
not found here, but a crawl that is still moving at the end of amplify makes the figure sensitive
to any small change of the solution. The comparison between widths is made within the reruns.

A wider clamp lowered the dead zone at the fast corners and mended the high-res crossing at 20 um,
but not the cold one. Both crossings stood in signoff/pending with these figures until the change
below, after which the crossed-corner run of revision a138c05 meets every row at both (residue
bench 0.27 and 0.65 mV, a 1.944 and 1.931, start-up bench 0.09 and 0.33 mV).

Output stage at the cold fast crossings
---------------------------------------

With mismatch on, the extracted stage of revision 34578f6 also missed at ff with low res and cap,
1.71 V and -20 C, a crossing that the crossed-corner run leaves out. The converter configuration
now holds it as the corner ff_1v71_m20c, with the settling and coefficient rows at the settling
row's three seeds. Before the change they read (``signoff sim signoff/rigshape.toml residue
--corner ff_1v71_m20c``, extracted):

.. list-table::
   :header-rows: 1

   * - Seed
     - settle_error_mv
     - a
     - gate_gap_mv
     - output_quiescent_ua
   * - 1
     - 5.44
     - 1.910
     - 289
     - 0.36
   * - 2
     - 2.45
     - 1.923
     - 263
     - 0.39
   * - 3
     - 0.49
     - 1.944
     - 228
     - 0.54

Seed 1 also read tail_pp_mv 1.19 against at most 1. The output did not ring. It crept towards its
end through the whole amplify phase, with a time constant of 50 to 70 ns and the summing nodes
still 0.1 mV from theirs at 200 ns.

The clamp was not the cause there. At 1.71 V the gap between the output gates was 0.21 to 0.32 V
on the six amplifiers, and the lvt diode alone passes 1.2 nA at 0.3 V and 0.56 uA at 0.5 V at ff
and -20 C (DC run of the device). The gap is the second stage's current times both resistors.
That current is highest at ff and cold, where the output devices' thresholds are also highest, so
the output stage sat at its weakest: on seed 1 its pmos had 0.86 V of gate drive and its nmos
0.59 V, about 0.35 uA each. Inside the dead zone the loop's gain-bandwidth is proportional to that
current. The second stage (0.6 and 0.42 um wide) also spread the gap by about 20 mV a sigma over
seeds, and the two amplifiers of seed 1 held 258 and 319 mV, so its output stage was weaker still.

Probes, each on the extracted netlist of 34578f6 with only the named devices edited (reruns of the
residue deck outside CI, no mismatch unless a seed is named):

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - Change
     - ff, 1.71 V, -20 C, worst seed (mV)
     - ff, 1.89 V, -20 C (mV)
     - fs, 1.71 V, -20 C, cm_tail_pp_mv
     - ff, high res and cap, 1.71 V, 85 C (mV)
     - a at ff
   * - none
     - 5.44 (seeds 1 to 3)
     - 7.52
     - 0.43
     - 4.96
     - 1.941
   * - output pmos hvt at L 0.15 um
     - 4.33 (1 to 6)
     - 0.76
     - 0.46
     - 0.42, a 1.918
     - 1.929
   * - second stage at twice the width and length, 2 x 48 kohm
     - 0.64 (1 to 6)
     - 0.28
     - 2.53
     - 0.65
     - 1.947
   * - second stage at twice the width, 2 x 12 kohm
     - 5.43 (1 to 6)
     - 6.72
     - 0.11
     - 9.67
     - 1.939
   * - the same, output devices three times as wide
     - 0.59 (1 to 6)
     - 0.57
     - 0.31
     - 0.43
     - 1.940
   * - second stage at twice the width, 2 x 8 kohm, output devices 4 and 2.5 um
     - 0.60 (1 to 10)
     - 0.27
     - 0.18
     - 0.42
     - 1.941
   * - the same with 2 x 6 kohm, the sizes drawn
     - 0.61 (1 to 10)
     - 0.27
     - 0.16
     - 0.66
     - 1.942

The hvt pmos tracks the second stage's threshold better over the corners, but it left the seeds
with a wide gap crawling, and its lower output resistance took 0.012 off a at ff. A longer second
stage ran at less current and slowed the drive nodes, and the common-mode loop rang at fs. Better
matching alone did not help. Output devices three times as wide worked but do not fit the
device rows. With 2 x 8 kohm, ff with high res and cap at 1.89 V and -20 C, a crossing beyond the
list, still read 2.22 mV, and 4.79 mV on seed 1.

The fix, drawn in revision a138c05, widens the second stage to 1.2 um (pmos) and 0.84 um (nmos) at
the same lengths. That cuts its current mismatch by a factor of about 1.4, about doubles its
current and keeps the drive nodes fast. The resistors are cut to 6 kohm each, so the gap at the
crossing is 0.13 to 0.16 V. The output devices are as wide as their device rows allow, 4 um
(pmos) and 2.5 um (nmos), at the same lengths, which keeps the output resistance and a. The clamp
stays. It now acts only where the second stage runs hot: without it, ff with high res and cap at
1.89 V and 85 C settled by 111 ns in place of 76 ns (probe).

The change costs power and noise. The analog power at tt rose from 44.1 to 60.3 uW with the second
stage's current. In the model, the ring amplifiers' in-band noise rose from 2.6e-08 to 4.7e-08 V^2
in the CI run of revision 630b4b2 to 4.3e-08 to 5.8e-08 V^2 in that of revision 677e208, and the
SNDR fell from 66.7 to 68.6 dB to 65.8 to 66.8 dB, 1.8 dB above its limit at the worst seed. Which
of the changed devices adds the noise was not separated here. The wider loop bandwidth, which folds
more white noise into the sampled output, is the likely part.

.. list-table:: Extracted stage of revision a138c05
   :header-rows: 1

   * - Run
     - Figures
   * - ``signoff sim signoff/rigshape.toml residue --corner ff_1v71_m20c``, seeds 1 to 3
     - settle_error_mv 0.48 to 0.58, a 1.940 to 1.946, gate_gap_mv 139 to 153,
       output_quiescent_ua 1.57 to 1.94
   * - the same at tt, ss and ff, seeds 1 to 3
     - settle_error_mv 0.32 to 0.61, tail_pp_mv at most 0.21, cm_tail_pp_mv at most 0.27,
       a 1.935 to 1.944
   * - ``make crossed``, 13 crossings
     - every row of the four benches met; residue settle_error_mv 0.27 to 0.65, a 1.931 to 1.950
   * - reruns of the same extracted netlist outside CI at ten crossings beyond the list, no
       mismatch: tt at 1.71 and 1.89 V with -20 and 85 C, ss with high res and cap at 1.89 V with
       -20 and 85 C, ss with low res and cap at 1.71 V and -20 C, ff with high res and cap at
       1.71 and 1.89 V with -20 C and at 1.89 V with 85 C
     - settle_error_mv at most 0.55, tail_pp_mv at most 0.11, cm_tail_pp_mv at most 0.34,
       a 1.930 to 1.950

Settling spread over mismatch
-----------------------------

The first 30-seed record of the landed schematic had one ff seed still settling 177 ns into
amplify. Single-seed runs that turned one group of mismatch off at a time named the ring amplifiers'
own mismatch as its cause: on ff seed 2 the settling time fell from 133.5 to 89.6 ns with the ring
amplifiers' mismatch off and the rest left on (schematic). The offsets of the second stage move
where inside the dead zone the loop comes to rest, and a seed that rests near an edge of it leaves
the last few mV to the weak current of the output devices, the same crawl as at the fast crossings.

With the clamp and the 24 kohm resistors, the drawn stage of revision 739881e over 30 seeds settled
91 to 119 ns into amplify at ff with settle_error_mv at most 0.55, at ss 69 to 107 ns with at most
0.57 mV, and at tt 68 to 174 ns with 0.28 to 1.28 mV.

The drawn stage of revision a138c05 over 30 seeds (doc/mismatch.rst, ``make mismatch``, extracted)
settles 38 to 47 ns into amplify at tt, 55 to 82 ns at ss, 41 to 51 ns at ff and 62 to 78 ns at
ff_1v71_m20c, and settle_error_mv is at most 0.64 mV at every corner (0.34 to 0.64 mV, mean 0.47
and sigma 0.081 at ff_1v71_m20c). a lies between 1.9310 and 1.9579 in all 120 runs.
