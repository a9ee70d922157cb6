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

Wall time of each run in the clean-clone CI run of revision 77a7f70 (``.ci/run``, 3660 s in all on 8
cores), from the time each deck was written to the last write of its log in
build/signoff/NAME/spec. Both configurations ran side by side, so up to about 40 simulations shared
the 8 cores and every run here is slower than alone. The spec check of signoff/rigshape.toml took
3594 s, and the spec and faults checks of signoff/residue.toml 786 s and 1511 s. The same benches
took 10 to 30 % longer than in the CI run of revision 739881e (2967 s in all), whose stage had no
screens between its phase lines. Run outside CI beside other simulations, the residue bench at tt
took 412 s before the screens and 458 s after; how much of the rise comes from the redrawn stage
and how much from the load on the machine was not separated.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Longest run (s)
     - Mean run (s)
     - First start to last end (s)
   * - rigshape, residue
     - 9
     - 1511
     - 875
     - 2266
   * - rigshape, startup
     - 3
     - 882
     - 796
     - 909
   * - rigshape, comparator
     - 3
     - 277
     - 235
     - 705
   * - rigshape, cdac
     - 3
     - 530
     - 518
     - 566
   * - rigshape, phases
     - 2
     - 488
     - 467
     - 515
   * - rigshape, transfer_tt (5 levels and the gain run)
     - 6
     - 1912
     - 1605
     - 2095
   * - rigshape, transfer (3 corners, 2 seeds, 3 levels and the gain run each)
     - 24
     - 1920
     - 1368
     - 2791
   * - residue, residue (spec check)
     - 3
     - 782
     - 765
     - 782

The residue bench is the costliest block bench now: the step of at most 50 ps over its settling
windows and the extracted stage cost about five times the schematic run of the landed design. The
levers taken were the two configurations side by side, the faults aimed at short benches (the
comparator bench for the StrongARM fault, the residue bench of the drawn stage for the layout
fault) and a gain run of one period inside the transfer benches. The swdrv bank holds 212 of the
516 MOSFETs of the macro, but only five of its 53 lines (cmp1_clk, cmp2_clk, cs2, cs1a, cs1b) could
drop an inverter, 10 devices in all, so that lever was not taken. CI ran 61.0 minutes, inside the
75 minutes allowed at this stage.
