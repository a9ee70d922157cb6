Dead zone at crossed corners
============================

The residue bench was run once at each crossing of process, supply, temperature and passives that
the specification's ranges allow (``signoff sim sweeps/crossed.toml residue`` on the schematic,
one run a crossing, no mismatch). Two crossings of transistor and resistor corners failed, and a
third case beyond the list was probed to see how far the fault reached.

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

The two resistors are 24 kohm each now (L 18.4 to 22.1 um), which opens the dead zone where it was
closing, and an lvt nmos with its gate on its drain clamps drive_p to drive_n, so the dead zone
cannot grow past one threshold of about 0.58 V where the current and the resistance are both high.

.. list-table:: Residue bench after the fix, schematic
   :header-rows: 1

   * - Crossing
     - Figure
   * - ss, low res and cap, 1.89 V, -20 C
     - cm_tail_pp_mv 1.34
   * - ff, high res and cap, 1.71 V, 85 C
     - settle_error_mv 0.50, settling done 141 ns into amplify
   * - ff, high res and cap, 1.89 V, 85 C (probe only)
     - settle_error_mv 0.41, dead zone 0.58 V

At tt, ss and ff with two seeds each the clamped stage stays stable (tail_pp_mv at most 0.085,
cm_tail_pp_mv at most 0.11) and ff settles 55 to 59 ns into amplify (schematic). The drawn stage
at every crossing is in the crossed-corner table (``make crossed``).

On the drawn stage
------------------

The crossed-corner run of the extracted stage (``signoff sim sweeps/crossed.toml residue``, the
residue stage as ``make layout`` draws it) still misses at two crossings where the transistors are
fast, although the locked ff corner (1.89 V, 85 C, low res and cap) settles with 0.38 mV:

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

The start-up bench misses at the same two crossings (settle_error_mv 5.56 and 2.97 mV against at
most 2), and every other crossing meets every row of the four benches.

The waveforms of a rerun of the same decks with the drive nodes saved show no ring. In the second
conversion at ff, 1.89 V, -20 C the differential output overshoots to 237 mV within 8 ns of amp
against a final 150 mV, and then crawls back with a time constant of about 100 ns, still moving at
the end of amplify. The clamp holds drive_p to drive_n at 0.52 V there, because the lvt threshold
is highest when cold, and with that dead zone both output devices are nearly off while the loop is
still 50 mV from its end, so only their weak current pulls the output back. The schematic did not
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

A wider clamp lowers the dead zone at the fast corners and mends the high-res crossing at 20 um,
but not the cold one. Both crossings stay listed in signoff/pending with these figures. The next
step is a clamp that holds a lower voltage when cold (a wider device still, or one of lower
threshold), then the locked corners, the mismatch record and the crossed-corner run again on the
redrawn stage.

Settling spread over mismatch
-----------------------------

The first 30-seed record of the landed schematic had one ff seed still settling 177 ns into
amplify. Single-seed runs that turned one group of mismatch off at a time named the ring amplifiers'
own mismatch as its cause: on ff seed 2 the settling time fell from 133.5 to 89.6 ns with the ring
amplifiers' mismatch off and the rest left on (schematic). The offsets of the second stage move
where inside the dead zone the loop comes to rest, and a seed that rests near an edge of it leaves
the last few mV to the weak current of the output devices, the same crawl as at the fast crossings.

With the clamp and the 24 kohm resistors, the drawn stage over 30 seeds (doc/mismatch.rst, ``make
mismatch``, extracted) settles 91 to 119 ns into amplify at ff with settle_error_mv at most 0.55,
and at ss 69 to 107 ns with at most 0.57 mV. tt now has the widest spread: 68 to 174 ns, and
settle_error_mv from 0.28 to 1.28 (seed 27), mean 0.56 and sigma 0.24, which leaves 6 sigma to the
limit of 2 mV.
