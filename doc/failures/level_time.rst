CI time
=======

The clean-clone CI of revision 5a22787 was green, but it took 78.8 minutes of wall time and 528
core-minutes of CPU on 8 cores, with a load average above 20 for most of the run. On a 2-core
machine the same work would have passed the 120-minute limit of CI.

Cause
-----

signoff filled every core with benches in each of the two configurations, which ran side by side,
and every transfer bench started three to five simulations of its own beside them. Up to about
twenty simulations shared eight cores, and each took about twice its CPU alone. The set-ups also
spent time where nothing was read:

- A print step caps the internal step of ngspice unless a larger TMAX is given, so the levels ran
  at 1 ns and the cdac bench and the weights deck at 0.1 ns through long quiet stretches.
- The sparse solver's factorisation took a quarter of the long runs.
- The quadrature pair that paced the residue and start-up windows let the step swing between 16
  and 30 ps, and about half of its steps were rejected.
- The model's coefficient run clocked a stage-2 comparator whose decisions it never used, and its
  noise deck solved and swept the whole residue stage for each of four small terms.
- The planted layout fault reran the whole residue deck at three corners (1,705 s in that run).

Fix
---

Each configuration gets its own share of the cores through ``signoff run -j``, and a command bench,
which signoff counts as one run, starts its further simulations only on the tokens of a pool (lock
files that the Makefile sets aside, taken with flock). On eight cores the drawn stage takes one
core, the pool one and the converter six, so that each of the converter's three faults keeps two.
On fewer than four cores the configurations run one after the other with every core and without a
pool. The set-ups were changed as listed below. Every figure that a row judges was checked against
a run before the change, and the levels kept every word and decision.

.. list-table:: CPU of one run at tt, no mismatch, one thread
   :header-rows: 1
   :widths: 22 40 14 14

   * - Run
     - Change
     - Before (s)
     - After (s)
   * - whole-converter level
     - step cap 5 ns in place of the 1 ns print step, KLU, only the vectors that the measures read
       saved, no raw file (words identical at -0.9, 0 and +0.9 FS, power within 0.02 %)
     - 561 and 639
     - 391 and 408
   * - phases at ss
     - the same level deck
     - 237
     - 151
   * - residue deck
     - four-phase pacing with a 10 V offset, KLU, then truncation tolerance 20 outside the windows
       with the pacing raised from 3.25 to 4.9 GHz (settle_error_mv 0.4619 to 0.4577 mV, a 1.94141
       to 1.94108, window_step_ps 29.6)
     - 612
     - 165
   * - start-up deck
     - the same, and the normal start not paced (settle_error_mv 0.2424 to 0.2659 mV)
     - 368
     - 126
   * - cdac bench
     - step cap 1 ns in place of the 0.1 ns print step (decisions unchanged,
       cdac2_parasitic_pct 0.7941 to 0.7948 %)
     - 282
     - 35
   * - model's coefficient run
     - stage-2 comparator held in reset, KLU, ended after the last read (G within 0.002 %, a within
       0.00006, offset within 3 uV at tt and ss)
     - 187
     - 91
   * - model's weights and noise decks
     - 1 ns step at reltol 1e-4 in place of a 0.1 ns cap, sampling and sharing terms on a circuit
       of their own (weights within 2 uV, noise terms unchanged)
     - 26
     - 6
   * - logic bench
     - Verilator's C++ built without optimisation (build 92 to 49 s, run 1 to 8 s)
     - 93
     - 57
   * - layout fault of the drawn stage, three runs in CI
     - aimed at the coefficient row, now taken from the model's coefficient run in place of the
       residue deck
     - 1705 (wall, revision 5a22787)
     - 260 (revision 630b4b2)

The figures of one row were measured beside the same number of other runs, on the machine of the
run of revision 630b4b2. There the CPU of a run grew with the runs beside it: a level took 265 s
with one other simulation alive and 330 to 350 s with seven, so the budgets below are those of a
full machine, and a run on a 2-core machine takes less.

The device count of the swdrv bank was not cut. Each driver is two inverters of two transistors,
the least that gives a switch both gate phases from one logic line through a transistor driver,
and every line uses both outputs except the two comparator clocks, which still need two stages to
keep their polarity. A level is about 520 transistors, 212 of them in the bank. Two solver levers
were tried on the level and not taken, because they changed words: device bypass (bypass=1, 11 %
less CPU) and a truncation tolerance above the 1 that ngspice forces on a deck with XSPICE
devices (xtrtol 3 and 7, 26 to 36 % less). A smooth clock in place of the pulse source, which
removes its breakpoints, kept every word but saved only 4 %, so the pulse source stays.

Sharing the cores
-----------------

In the clean-clone CI run of revision 677e208 on 8 cores the load average read 5.6 on the mean
of 92 samples taken every 10 s and 8.2 at its peak, and at most 8 simulators and layout tools were
alive at once (``.ci/run`` counts them by name). The same run under the old scheme, revision
5a22787, read above 20 for most of its time.

Budgets
-------

The table gives the CPU of every bench, block run and fault in the clean-clone CI run of revision
677e208, from ``scripts/cpu_table.tcl`` on its record of ngspice runs and the CPU that each command
bench prints (user and system time, children included). No more simulations ran than there were
cores, but every core was busy, so each figure is that of a full machine. A block run is counted
in its command bench's CPU and listed beside it. The budget of a run is the larger of its longest
run and 1.1 times its mean, rounded up to 10 s. The last row holds what is not a bench: the builds,
the project's own tests, the fault copies' builds and signoff's own checks (lock, DRC, LVS and
extraction), taken as the whole run's CPU less the benches.

.. list-table:: CPU in the CI run of revision 677e208, and budgets
   :header-rows: 1
   :widths: 12 40 8 10 10 10 10

   * - Configuration
     - Bench, block run or fault
     - Runs
     - CPU (s)
     - Longest run (s)
     - Budget a run (s)
     - Budget (s)
   * - residue
     - coefficient
     - 3
     - 83
     - 30
     - 40
     - 120
   * - residue
     - coefficient, block run residue
     - 3
     - 83
     - 29
     - in the bench's
     - 
   * - residue
     - fault summing_node_beside_output, coefficient
     - 3
     - 62
     - 22
     - 30
     - 90
   * - residue
     - fault summing_node_beside_output, coefficient, block run residue
     - 3
     - 61
     - 22
     - in the bench's
     - 
   * - residue
     - residue
     - 3
     - 206
     - 72
     - 80
     - 240
   * - rigshape
     - cdac
     - 3
     - 33
     - 13
     - 20
     - 60
   * - rigshape
     - comparator
     - 3
     - 78
     - 28
     - 30
     - 90
   * - rigshape
     - fault cres1_alternation, logic
     - 1
     - 23
     - 23
     - 30
     - 30
   * - rigshape
     - fault msb_unit_short, model
     - 9
     - 300
     - 37
     - 40
     - 360
   * - rigshape
     - fault msb_unit_short, model, block run comparators
     - 9
     - 3
     - 0
     - in the bench's
     - 
   * - rigshape
     - fault msb_unit_short, model, block run noise
     - 9
     - 15
     - 2
     - in the bench's
     - 
   * - rigshape
     - fault msb_unit_short, model, block run residue
     - 9
     - 204
     - 27
     - in the bench's
     - 
   * - rigshape
     - fault msb_unit_short, model, block run weights
     - 9
     - 11
     - 1
     - in the bench's
     - 
   * - rigshape
     - fault precharge_on_wrong_node, comparator
     - 3
     - 77
     - 26
     - 30
     - 90
   * - rigshape
     - flow
     - 1
     - 208
     - 208
     - 230
     - 230
   * - rigshape
     - logic
     - 1
     - 21
     - 21
     - 30
     - 30
   * - rigshape
     - model
     - 9
     - 261
     - 33
     - 40
     - 360
   * - rigshape
     - model, block run comparators
     - 9
     - 3
     - 0
     - in the bench's
     - 
   * - rigshape
     - model, block run noise
     - 9
     - 14
     - 2
     - in the bench's
     - 
   * - rigshape
     - model, block run residue
     - 9
     - 186
     - 25
     - in the bench's
     - 
   * - rigshape
     - model, block run weights
     - 9
     - 9
     - 1
     - in the bench's
     - 
   * - rigshape
     - phases
     - 2
     - 93
     - 47
     - 60
     - 120
   * - rigshape
     - phases, block run level
     - 2
     - 93
     - 47
     - in the bench's
     - 
   * - rigshape
     - reset
     - 1
     - 0
     - 0
     - 10
     - 10
   * - rigshape
     - residue
     - 12
     - 852
     - 83
     - 90
     - 1080
   * - rigshape
     - startup
     - 4
     - 192
     - 49
     - 60
     - 240
   * - rigshape
     - transfer_tt
     - 1
     - 570
     - 570
     - 630
     - 630
   * - rigshape
     - transfer_tt, block run comparators
     - 1
     - 0
     - 0
     - in the bench's
     - 
   * - rigshape
     - transfer_tt, block run level
     - 5
     - 542
     - 120
     - in the bench's
     - 
   * - rigshape
     - transfer_tt, block run noise
     - 1
     - 2
     - 2
     - in the bench's
     - 
   * - rigshape
     - transfer_tt, block run residue
     - 1
     - 24
     - 24
     - in the bench's
     - 
   * - rigshape
     - transfer_tt, block run weights
     - 1
     - 1
     - 1
     - in the bench's
     - 
   * - rigshape
     - transfer
     - 6
     - 2053
     - 350
     - 380
     - 2280
   * - rigshape
     - transfer, block run comparators
     - 6
     - 2
     - 0
     - in the bench's
     - 
   * - rigshape
     - transfer, block run level
     - 18
     - 1889
     - 118
     - in the bench's
     - 
   * - rigshape
     - transfer, block run noise
     - 6
     - 10
     - 2
     - in the bench's
     - 
   * - rigshape
     - transfer, block run residue
     - 6
     - 143
     - 29
     - in the bench's
     - 
   * - rigshape
     - transfer, block run weights
     - 6
     - 7
     - 2
     - in the bench's
     - 
   * - both
     - builds, the project's own tests, fault builds and signoff's own checks
     - 1
     - 51
     - 51
     - 60
     - 60

The budgets add up to 102.0 core-minutes, against the 200 core-minutes that the plan allows for
everything that ``.ci/run`` does, and the run used 86.0 core-minutes of CPU and 927 s of wall time
on 8 cores. The same decks ran much faster on this machine than in the run of revision 630b4b2:
the comparator and cdac benches, which nothing since has changed, took 2.4 and 3.1 times less
CPU, and a whole-converter level about 105 s in place of 370 s. The budgets are therefore those of
this machine. No run on 2 cores has been made.

Earlier runs
------------

The clean-clone ``.ci/run`` of revision 630b4b2 took 2974 s and 278.4 core-minutes on 8 cores,
with a load average of 5.9 on the mean and 8.5 at its peak, and the budgets taken from it added up
to 313.5 core-minutes. Its 23 whole-converter levels took 142.4 core-minutes, about 370 s each.
The clean-clone ``.ci/run`` of revision 5a22787 took 78.8 minutes and 528 core-minutes on 8
cores. That of revision ed32b39 took 3572 s, that of 8984690 5706 s and that of 6938799 4370 s, all
with both configurations side by side and eight runs at a time in each. In the run of 4c18539 the
residue bench at ff seed 3 and the three runs of the layout fault passed the default 30-minute
time-out under that load, which is why the residue and start-up benches allow 60 minutes a run.
The clean-clone run of revision ec0944d, the first under the scheme above, passed every item of
both configurations (SIGNOFF PASS, 191 passed, 0 failed) in 3271 s and 273.7 core-minutes, but
exited 1 because its cost table could not read the line that GNU time writes before the record of
a run that fails on purpose in a test. The table now passes over that line.
