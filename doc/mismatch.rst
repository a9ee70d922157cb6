Residue stage over 30 mismatch seeds
====================================

This page is written by ``make mismatch`` (scripts/mismatch_table.tcl) from the runs in
build/mismatch, made by ``signoff sim signoff/rigshape.toml residue --corner CORNER --samples 30``
at tt, ss and ff and at ff_1v71_m20c, which is ff with the supply at 1.71 V and -20 C. Each run is
the residue bench with its own fixed mismatch seed. Sigma is the sample standard deviation. The
residue stage in every run is the extracted netlist of the drawn stage; the cells around it in the
bench are schematic, which is why signoff's row lines below say "on the schematic".

Corner tt, 30 seeds
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - a
     - 1.9349
     - 1.9527
     - 1.9413
     - 0.0038367
   * - k1
     - 1.0542
     - 1.0874
     - 1.0687
     - 0.0063825
   * - gain
     - 15.601
     - 16.212
     - 15.907
     - 0.16625
   * - settle_error_mv
     - 0.41851
     - 0.63061
     - 0.49717
     - 0.06654
   * - settle_time_ns
     - 38.262
     - 47.398
     - 42.695
     - 2.2613
   * - tail_pp_mv
     - 0.0040953
     - 0.009209
     - 0.0054087
     - 0.0010497
   * - cm_tail_pp_mv
     - 0.0085202
     - 0.012733
     - 0.010037
     - 0.0012977

The mean of a lies 5.6 sigma above its lower limit (1.9198) and 9.6 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at tt:

::

   row settling, met on the schematic: 0.630613 mV (at most 2) at tt sample 12; 30 values from 0.41851 to 0.63061
   row stability_differential, met on the schematic: 0.00920901 mV (at most 1) at tt sample 4; 30 values from 0.0040953 to 0.009209
   row stability_common_mode, met on the schematic: 0.0127326 mV (at most 2) at tt sample 17; 30 values from 0.0085202 to 0.012733
   row coefficient_a, met on the schematic: 1.93493 (at least 1.9198, at most 1.9782) at tt sample 8; 30 values from 1.9349 to 1.9527
   row settling_ff_1v71_m20c, met on the schematic: 0.630613 mV (at most 2) at tt sample 12; 30 values from 0.41851 to 0.63061
   row coefficient_a_ff_1v71_m20c, met on the schematic: 1.93493 (at least 1.9198, at most 1.9782) at tt sample 8; 30 values from 1.9349 to 1.9527
   row common_mode_carry, met on the schematic: 0.192921 (at most 0.5) at tt sample 21; 30 values from 0.17518 to 0.19292
   row residue_solver_step, met on the schematic: 29.6451 ps (at most 50) at tt sample 12; 30 values from 29.565 to 29.645

Corner ss, 30 seeds
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - a
     - 1.931
     - 1.9465
     - 1.9376
     - 0.0036533
   * - k1
     - 1.0433
     - 1.0816
     - 1.068
     - 0.0081829
   * - gain
     - 15.54
     - 16.427
     - 15.902
     - 0.23084
   * - settle_error_mv
     - 0.35756
     - 0.50556
     - 0.42629
     - 0.042676
   * - settle_time_ns
     - 54.965
     - 82.266
     - 68.768
     - 7.8531
   * - tail_pp_mv
     - 0.071682
     - 0.30959
     - 0.14338
     - 0.063858
   * - cm_tail_pp_mv
     - 0.097747
     - 0.28159
     - 0.19343
     - 0.048111

The mean of a lies 4.9 sigma above its lower limit (1.9198) and 11.1 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at ss:

::

   row settling, met on the schematic: 0.505559 mV (at most 2) at ss sample 2; 30 values from 0.35756 to 0.50556
   row stability_differential, met on the schematic: 0.309592 mV (at most 1) at ss sample 4; 30 values from 0.071682 to 0.30959
   row stability_common_mode, met on the schematic: 0.281588 mV (at most 2) at ss sample 30; 30 values from 0.097747 to 0.28159
   row coefficient_a, met on the schematic: 1.93096 (at least 1.9198, at most 1.9782) at ss sample 8; 30 values from 1.931 to 1.9465
   row settling_ff_1v71_m20c, met on the schematic: 0.505559 mV (at most 2) at ss sample 2; 30 values from 0.35756 to 0.50556
   row coefficient_a_ff_1v71_m20c, met on the schematic: 1.93096 (at least 1.9198, at most 1.9782) at ss sample 8; 30 values from 1.931 to 1.9465
   row common_mode_carry, met on the schematic: 0.164712 (at most 0.5) at ss sample 25; 30 values from 0.1511 to 0.16471
   row residue_solver_step, met on the schematic: 29.5768 ps (at most 50) at ss sample 6; 30 values from 29.564 to 29.577

Corner ff, 30 seeds
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - a
     - 1.9322
     - 1.954
     - 1.9418
     - 0.0046291
   * - k1
     - 1.0268
     - 1.0912
     - 1.0678
     - 0.01248
   * - gain
     - 15.2
     - 16.499
     - 15.873
     - 0.33296
   * - settle_error_mv
     - 0.31532
     - 0.56814
     - 0.42217
     - 0.065948
   * - settle_time_ns
     - 40.764
     - 50.745
     - 45.868
     - 2.5651
   * - tail_pp_mv
     - 0.0012247
     - 0.0033612
     - 0.0021887
     - 0.0005134
   * - cm_tail_pp_mv
     - 0.0091719
     - 0.010767
     - 0.0098199
     - 0.0003863

The mean of a lies 4.8 sigma above its lower limit (1.9198) and 7.9 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at ff:

::

   row settling, met on the schematic: 0.568144 mV (at most 2) at ff sample 2; 30 values from 0.31532 to 0.56814
   row stability_differential, met on the schematic: 0.0033612 mV (at most 1) at ff sample 4; 30 values from 0.0012247 to 0.0033612
   row stability_common_mode, met on the schematic: 0.0107669 mV (at most 2) at ff sample 1; 30 values from 0.0091719 to 0.010767
   row coefficient_a, met on the schematic: 1.93218 (at least 1.9198, at most 1.9782) at ff sample 11; 30 values from 1.9322 to 1.954
   row settling_ff_1v71_m20c, met on the schematic: 0.568144 mV (at most 2) at ff sample 2; 30 values from 0.31532 to 0.56814
   row coefficient_a_ff_1v71_m20c, met on the schematic: 1.93218 (at least 1.9198, at most 1.9782) at ff sample 11; 30 values from 1.9322 to 1.954
   row common_mode_carry, met on the schematic: 0.205622 (at most 0.5) at ff sample 21; 30 values from 0.16025 to 0.20562
   row residue_solver_step, met on the schematic: 29.967 ps (at most 50) at ff sample 30; 30 values from 29.564 to 29.967

Corner ff_1v71_m20c, 30 seeds
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - a
     - 1.9339
     - 1.9579
     - 1.9443
     - 0.0056152
   * - k1
     - 0.97412
     - 1.0922
     - 1.0669
     - 0.019184
   * - gain
     - 15.32
     - 16.561
     - 15.904
     - 0.29354
   * - settle_error_mv
     - 0.33932
     - 0.63601
     - 0.46867
     - 0.081441
   * - settle_time_ns
     - 62.386
     - 78.315
     - 71.032
     - 4.8364
   * - tail_pp_mv
     - 0.0032235
     - 0.014419
     - 0.0048044
     - 0.0020542
   * - cm_tail_pp_mv
     - 0.0074667
     - 0.010762
     - 0.0086621
     - 0.00096952

The mean of a lies 4.4 sigma above its lower limit (1.9198) and 6.0 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at ff_1v71_m20c:

::

   row settling, met on the schematic: 0.636006 mV (at most 2) at ff_1v71_m20c sample 21; 30 values from 0.33932 to 0.63601
   row stability_differential, met on the schematic: 0.0144192 mV (at most 1) at ff_1v71_m20c sample 18; 30 values from 0.0032235 to 0.014419
   row stability_common_mode, met on the schematic: 0.010762 mV (at most 2) at ff_1v71_m20c sample 5; 30 values from 0.0074667 to 0.010762
   row coefficient_a, met on the schematic: 1.93389 (at least 1.9198, at most 1.9782) at ff_1v71_m20c sample 11; 30 values from 1.9339 to 1.9579
   row settling_ff_1v71_m20c, met on the schematic: 0.636006 mV (at most 2) at ff_1v71_m20c sample 21; 30 values from 0.33932 to 0.63601
   row coefficient_a_ff_1v71_m20c, met on the schematic: 1.93389 (at least 1.9198, at most 1.9782) at ff_1v71_m20c sample 11; 30 values from 1.9339 to 1.9579
   row common_mode_carry, met on the schematic: 0.246201 (at most 0.5) at ff_1v71_m20c sample 18; 30 values from 0.21184 to 0.2462
   row residue_solver_step, met on the schematic: 29.5769 ps (at most 50) at ff_1v71_m20c sample 9; 30 values from 29.567 to 29.577

