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
