Residue and start-up bench time
===============================

The residue and start-up decks were each budgeted at 2 CPU minutes on one thread at tt. Neither
meets the budget.

Cause
-----

Both decks hold about 2,900 circuit equations (the swdrv drivers, the CDAC halves of both stages,
the stage-2 comparator and the extracted residue stage), and device evaluation takes about 70 % of
every Newton iteration. The settling and tail windows must be solved with steps under 50 ps, and
in the residue deck they held 11,855 of the 20,701 accepted time points. The quadrature pair that
paced them let the step swing between 16 and 30 ps, and ngspice rejects a step whose successor
must be more than 10 % shorter. In a small deck of its own the pair accepted 2,951 steps and
rejected 1,383 over one 62 ns window.

Fix
---

Four capacitors on a 3.25 GHz four-phase set with a 10 V offset now pace the windows. The offset
lets the charge term set each capacitor's truncation tolerance, and in the small deck the step
stayed between 27 and 31 ps with 8 steps rejected. KLU solves the matrix, which cut the factor
time per Newton iteration of the start-up deck from 2.7 ms to 0.5 ms. The normal start of the
start-up deck is not paced, because only its last sample is read. At tt every figure moved by at
most 2.3 % of its margin.

.. list-table:: CPU time at tt, no mismatch, one thread, two runs alive
   :header-rows: 1

   * - Deck
     - Before (s)
     - After (s)
   * - residue
     - 612
     - 307
   * - startup
     - 368
     - 226

The planted summing-node fault reruns the coefficient deck in place of the residue deck, in 79 s
of CPU at tt. It reads a from the first three conversions at the default tolerance without
pacing, within 0.0012 of the residue deck at tt, ss and ff (1.9384 to 1.9416 on the clean stage),
and the fault moves it to 1.8903 to 1.9018.

Remaining levers
----------------

The paced step was held near 30 ps so that window_step_ps did not move. A step near 45 ps, still
inside the 50 ps row, would drop about a third of the window points. The 10 ns lead before each
settling window is fixed by the string pace_from=190n, which the model's coefficient run replaces.
Raising the step limit of the start-up ramp run from 10 to 50 ns moved settle_error_mv from 0.24
to 0.52 mV, so the 10 ns limit stays. Past these, the lever is the device count of the bench's drivers and DACs.
