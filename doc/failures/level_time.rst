Whole-converter level time
==========================

One whole-converter level (reset, then 8.4 conversions, six words kept) was budgeted at 5 CPU
minutes on one thread. It met the budget only on an idle machine.

Cause
-----

The flattened macro has about 2,900 circuit equations, most of them from the 53 swdrv drivers,
the CDAC switches and the two ring amplifiers, all BSIM4 devices. The transient takes about 2,400
timepoints per microsecond with three Newton iterations each, and device evaluation dominates
every iteration. Measured on this machine, one thread each:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - 1 us, print step 0.1 ns (which caps the internal step at 0.1 ns)
     - 102 s
   * - 1 us, print step 1 ns
     - 35 s
   * - 1 us, print step 1 ns, KLU solver
     - 32 s
   * - one level of 8.5 us, alone beside two other simulations
     - 227 s
   * - one of the five transfer_tt levels, run together beside three other simulations
       (``signoff sim signoff/rigshape.toml transfer_tt --corner tt``)
     - 464 s
   * - transfer_tt in the CI run of ``signoff run signoff/rigshape.toml``, beside every other bench
     - 502 s

Fix
---

The level decks use a 1 ns print step, so the internal step follows the truncation error and not
the print grid, and they stop once the sixth word has left the control. That brought a level
alone under the budget. Under a full load of eight or more simulations the CPU time of one level
still doubles, because the runs share caches and memory bandwidth. The remaining lever is the
device count of the swdrv bank, which is not changed in this cut.

Bench times in CI
-----------------

Wall time of each run in the clean-clone CI run of revision 739881e (``.ci/run``, 2967 s in all on 8
cores), from the time each deck was written to the last write of its log in
build/signoff/NAME/spec. Both configurations ran side by side, so up to about 40 simulations shared
the 8 cores and every run here is slower than alone. The spec check of signoff/rigshape.toml took
2894 s, and the spec and faults checks of signoff/residue.toml 597 s and 1311 s.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Longest run (s)
     - Mean run (s)
     - First start to last end (s)
   * - rigshape, residue
     - 9
     - 1321
     - 703
     - 1912
   * - rigshape, startup
     - 3
     - 779
     - 729
     - 806
   * - rigshape, comparator
     - 3
     - 158
     - 155
     - 466
   * - rigshape, cdac
     - 3
     - 424
     - 370
     - 424
   * - rigshape, phases
     - 2
     - 391
     - 372
     - 393
   * - rigshape, transfer_tt (5 levels and the gain run)
     - 6
     - 1541
     - 1291
     - 1694
   * - rigshape, transfer (3 corners, 2 seeds, 3 levels and the gain run each)
     - 24
     - 1548
     - 1076
     - 2256
   * - residue, residue (spec check)
     - 3
     - 594
     - 588
     - 594

The residue bench is the costliest block bench now: the step of at most 50 ps over its settling
windows and the extracted stage cost about five times the schematic run of the landed design. The
levers taken were the two configurations side by side, the faults aimed at short benches (the
comparator bench for the StrongARM fault, the residue bench of the drawn stage for the layout
fault) and a gain run of one period inside the transfer benches. The swdrv bank holds 212 of the
516 MOSFETs of the macro, but only five of its 53 lines (cmp1_clk, cmp2_clk, cs2, cs1a, cs1b) could
drop an inverter, 10 devices in all, so that lever was not taken. CI ran 49.5 minutes, inside the
75 minutes allowed at this stage.
