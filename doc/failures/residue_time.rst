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

Four capacitors on a four-phase set with a 10 V offset now pace the windows. The offset lets the
charge term set each capacitor's truncation tolerance, and in the small deck the step stayed
between 27 and 31 ps with 8 steps rejected. KLU solves the matrix, which cut the factor time per
Newton iteration of the start-up deck from 2.7 ms to 0.5 ms. The normal start of the start-up deck
is not paced, because only its last sample is read. The truncation tolerance is then eased from 7
to 20, which lengthens the steps outside the windows, and the pacing was raised from 3.25 to
4.9 GHz so that the steps inside them stay near 30 ps. At tt every figure moved by at most 2.3 %
of its margin (settle_error_mv 0.4619 to 0.4577 mV, a 1.94141 to 1.94108, window_step_ps 30.27 to
29.57 in the residue deck, settle_error_mv 0.2424 to 0.2659 mV in the start-up deck).

A step of about a whole number of pacing periods sees the sine as a slow wave and passes the
truncation check. At ff with low res and cap, 1.71 V and -20 C the start-up deck of revision
34578f6 kept 2 ns steps for 12 ns into its paced window, and window_step_ps read 950 ps. A pulse
source now puts a breakpoint at the start of each paced window of both decks, after which ngspice
restarts the step below 0.1 ns and the sine holds it near 30 ps (29.6 ps there, with
settle_error_mv 0.767 mV against 0.766 mV before).

.. list-table:: CPU time at tt, no mismatch, one thread
   :header-rows: 1

   * - Deck
     - First cut (s)
     - Pacing and KLU (s)
     - Eased truncation tolerance (s)
   * - residue
     - 612
     - 307 (209 on a quieter machine)
     - 165
   * - startup
     - 368
     - 226
     - 126

The first two columns were measured with two runs alive beside other work (load 3 to 4), and the
last with up to four (signoff sim and ngspice on the decks that it wrote). The CPU time of a run on
this machine grows with the number of runs beside it, so only figures of one column compare.

The model's coefficient run reuses the residue netlist at the default relative and truncation
tolerances, without pacing: the eased truncation tolerance moved its a by 0.0016 at the default
relative tolerance, so it is left out there. The planted summing-node fault of the drawn stage
reruns that coefficient run (about 63 s of CPU at tt) in place of the residue deck. On the clean
stage it reads a within 0.0012 of the residue deck, and the fault moves it to 1.890 to 1.902.

Remaining levers
----------------

The 10 ns lead before each settling window is fixed by the string pace_from=190n, which the model's
coefficient run replaces. Raising the step limit of the start-up ramp run from 10 to 50 ns moved
settle_error_mv from 0.24 to 0.52 mV, so the 10 ns limit stays. Device bypass (bypass=1) moved
tail_pp_mv by 60 %. Past these, the lever is the device count of the bench's drivers and DACs.
