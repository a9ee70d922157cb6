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

Wall time of each run in the clean-clone CI run of revision 8984690 (``.ci/run``, 5706 s in all on
8 cores), from the time each deck or command log was written to the last write in its folder
under build/signoff/NAME/spec (the faults under build/signoff/NAME/faults). Both configurations
ran side by side. signoff ran eight runs at a time in each configuration, and a transfer run
starts three to five simulations of its own, so the load stood at about 21 for the first hour and
every run here is slower than alone. The spec check of signoff/rigshape.toml took 3984 s and its
faults check 1679 s. The faults start only when every bench has ended, and signoff runs each fault
two runs at a time, so the nine model runs of the MSB fault took 1674 s on an idle machine.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Longest run (s)
     - Mean run (s)
     - First start to last end (s)
   * - rigshape, residue
     - 9
     - 1121
     - 764
     - 1816
   * - rigshape, startup
     - 3
     - 583
     - 558
     - 590
   * - rigshape, transfer_tt (block runs, trim, 5 levels, model levels)
     - 1
     - 1975
     - 1975
     - 1975
   * - rigshape, transfer (3 corners, 2 seeds, block runs, trim, 3 levels each)
     - 6
     - 2188
     - 2104
     - 2727
   * - rigshape, model (block runs, trim, 16 model records)
     - 9
     - 937
     - 592
     - 1958
   * - rigshape, logic (Verilator build and run)
     - 1
     - 92
     - 92
     - 92
   * - rigshape, reset
     - 1
     - 1
     - 1
     - 1
   * - rigshape, flow (OpenROAD, 2 cores)
     - 1
     - 426
     - 426
     - 426
   * - rigshape, comparator
     - 3
     - 73
     - 64
     - 76
   * - rigshape, cdac
     - 3
     - 295
     - 293
     - 313
   * - rigshape, phases
     - 2
     - 307
     - 270
     - 463
   * - rigshape, fault msb_unit_short (model)
     - 9
     - 390
     - 337
     - 1674
   * - rigshape, fault cres1_alternation (logic)
     - 1
     - 86
     - 86
     - 86
   * - rigshape, fault precharge_on_wrong_node (comparator)
     - 3
     - 63
     - 61
     - 121
   * - residue, residue (spec check)
     - 3
     - 714
     - 704
     - 714

The levers taken at this stage were the faults aimed at the shortest bench that shows them, block
runs inside the command benches that simulate only the periods they need, and, in revision
4c18539, the coefficient run at the default tolerance and a 5 ns print step (124 s of CPU in place
of 210 s at tt, each beside two other runs). CI ran 95.1 minutes on revision 8984690, inside the
100 minutes allowed at this stage. The clean-clone run of revision 4c18539 took 5479 s in ``make test``
(91.3 minutes in all), but the residue bench at ff seed 3 and the three runs of the planted layout
fault passed the default 30-minute time-out under its load, so both configurations ended SIGNOFF
FAIL. The residue and start-up benches now allow 60 minutes a run, which has not been through a
whole ``.ci/run`` yet.
