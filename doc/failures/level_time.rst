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

Wall time of each run in the clean-clone CI run of revision ed32b39 (``.ci/run``, 3572 s in all on
8 cores), from the time each deck or command log was written to the last write in its folder
under build/signoff/NAME/spec (the faults under build/signoff/NAME/faults). Both configurations
ran side by side. signoff ran eight runs at a time in each configuration, and a transfer run
starts three to five simulations of its own; the load average read 21.5 thirty minutes into the
run, so every run here is slower than alone. The spec check of signoff/rigshape.toml took
3107 s and its faults check 436 s; the spec check of signoff/residue.toml took 714 s and its
faults check 1321 s, beside the rigshape benches. The faults of signoff/rigshape.toml start only
when every bench has ended, and signoff runs each fault two runs at a time.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Longest run (s)
     - Mean run (s)
     - First start to last end (s)
   * - rigshape, residue
     - 9
     - 1306
     - 785
     - 1998
   * - rigshape, startup
     - 3
     - 740
     - 714
     - 749
   * - rigshape, transfer_tt (block runs, trim, 5 levels, model levels)
     - 1
     - 1689
     - 1689
     - 1689
   * - rigshape, transfer (3 corners, 2 seeds, block runs, trim, 3 levels each)
     - 6
     - 1694
     - 1591
     - 2192
   * - rigshape, model (block runs, trim, 16 model records)
     - 9
     - 389
     - 264
     - 922
   * - rigshape, logic (Verilator build and run)
     - 1
     - 105
     - 105
     - 105
   * - rigshape, reset
     - 1
     - 1
     - 1
     - 1
   * - rigshape, flow (OpenROAD, 2 cores)
     - 1
     - 419
     - 419
     - 419
   * - rigshape, comparator
     - 3
     - 84
     - 74
     - 191
   * - rigshape, cdac
     - 3
     - 161
     - 154
     - 161
   * - rigshape, phases
     - 2
     - 177
     - 170
     - 177
   * - rigshape, fault msb_unit_short (model)
     - 9
     - 115
     - 87
     - 432
   * - rigshape, fault cres1_alternation (logic)
     - 1
     - 62
     - 62
     - 62
   * - rigshape, fault precharge_on_wrong_node (comparator)
     - 3
     - 46
     - 41
     - 77
   * - residue, residue (spec check)
     - 3
     - 712
     - 698
     - 712
   * - residue, fault summing_node_beside_output (residue)
     - 3
     - 1314
     - 1286
     - 1314

The levers taken at this stage were the faults aimed at the shortest bench that shows them, block
runs inside the command benches that simulate only the periods they need, and, in revision
4c18539, the coefficient run at the default tolerance and a 5 ns print step (124 s of CPU in place
of 210 s at tt, each beside two other runs).

Earlier runs: the clean-clone ``.ci/run`` of revision 8984690 took 5706 s (95.1 minutes), 3984 s
in the rigshape spec check and 1679 s in its faults check, where the nine model runs of the MSB
fault took 337 s each on average (1674 s from first start to last end). The run of revision
4c18539 took 5479 s in ``make test`` (91.3 minutes in all), but the residue bench at ff seed 3 and
the three runs of the planted layout fault passed the default 30-minute time-out under its load,
so both configurations ended SIGNOFF FAIL. The residue and start-up benches have allowed 60
minutes a run since revision 79aacd4; in the run of ed32b39 above the longest of them took 1314 s.

The clean-clone ``.ci/run`` of revision 6938799, from a temporary folder with upper-case letters
(doc/failures/cosim_path_case.rst), took 4370 s (72.8 minutes) and ended SIGNOFF PASS in both
configurations with 169 passed, 0 failed, and the same figures as the run above. Its spec check of
signoff/rigshape.toml took 3713 s and its faults check 619 s; the faults check of
signoff/residue.toml took 1678 s, and the longest of the layout fault's three residue runs took
1670 s, 130 s short of the former 30-minute limit.
