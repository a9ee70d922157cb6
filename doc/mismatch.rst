Residue stage over 30 mismatch seeds
====================================

This page is written by ``make mismatch`` (scripts/mismatch_table.tcl) from the runs in
build/mismatch, made by ``signoff sim signoff/rigshape.toml residue --corner CORNER --samples 30``
at tt, ss and ff. Each run is the residue bench with its own fixed mismatch seed. Sigma is the
sample standard deviation. The residue stage in every run is the extracted netlist of the drawn
stage; the cells around it in the bench are schematic, which is why signoff's row lines below say
"on the schematic".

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
     - 1.9307
     - 1.9458
     - 1.9401
     - 0.003967
   * - k1
     - 1.0526
     - 1.1247
     - 1.0734
     - 0.013041
   * - gain
     - 15.357
     - 16.736
     - 15.917
     - 0.27598
   * - settle_error_mv
     - 0.2838
     - 1.2808
     - 0.56182
     - 0.24145
   * - settle_time_ns
     - 68.455
     - 173.88
     - 110.68
     - 32.894
   * - tail_pp_mv
     - 0.0045858
     - 0.097905
     - 0.037048
     - 0.022657
   * - cm_tail_pp_mv
     - 0.020004
     - 0.0588
     - 0.037272
     - 0.0080067

The mean of a lies 5.1 sigma above its lower limit (1.9198) and 9.6 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at tt:

::

   row settling, met on the schematic: 1.28083 mV (at most 2) at tt sample 27; 30 values from 0.2838 to 1.2808
   row stability_differential, met on the schematic: 0.0979052 mV (at most 1) at tt sample 6; 30 values from 0.0045858 to 0.097905
   row stability_common_mode, met on the schematic: 0.0587997 mV (at most 2) at tt sample 23; 30 values from 0.020004 to 0.0588
   row coefficient_a, met on the schematic: 1.93071 (at least 1.9198, at most 1.9782) at tt sample 22; 30 values from 1.9307 to 1.9458
   row common_mode_carry, met on the schematic: 0.194831 (at most 0.5) at tt sample 20; 30 values from 0.16786 to 0.19483
   row residue_solver_step, met on the schematic: 31.1147 ps (at most 50) at tt sample 14; 30 values from 30.152 to 31.115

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
     - 1.9327
     - 1.9427
     - 1.9377
     - 0.0025729
   * - k1
     - 1.0439
     - 1.0864
     - 1.0673
     - 0.0077287
   * - gain
     - 15.408
     - 16.502
     - 15.944
     - 0.23842
   * - settle_error_mv
     - 0.33133
     - 0.57478
     - 0.44228
     - 0.067347
   * - settle_time_ns
     - 69.478
     - 106.68
     - 82.362
     - 9.6909
   * - tail_pp_mv
     - 0.086071
     - 0.37559
     - 0.20094
     - 0.078227
   * - cm_tail_pp_mv
     - 0.14234
     - 0.41568
     - 0.24307
     - 0.067478

The mean of a lies 7.0 sigma above its lower limit (1.9198) and 15.7 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at ss:

::

   row settling, met on the schematic: 0.57478 mV (at most 2) at ss sample 16; 30 values from 0.33133 to 0.57478
   row stability_differential, met on the schematic: 0.375593 mV (at most 1) at ss sample 14; 30 values from 0.086071 to 0.37559
   row stability_common_mode, met on the schematic: 0.415682 mV (at most 2) at ss sample 30; 30 values from 0.14234 to 0.41568
   row coefficient_a, met on the schematic: 1.9327 (at least 1.9198, at most 1.9782) at ss sample 25; 30 values from 1.9327 to 1.9427
   row common_mode_carry, met on the schematic: 0.175658 (at most 0.5) at ss sample 20; 30 values from 0.15507 to 0.17566
   row residue_solver_step, met on the schematic: 31.1423 ps (at most 50) at ss sample 14; 30 values from 30.265 to 31.142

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
     - 1.9338
     - 1.9472
     - 1.9415
     - 0.0032502
   * - k1
     - 0.94082
     - 1.1034
     - 1.0663
     - 0.029676
   * - gain
     - 14.965
     - 17.506
     - 15.854
     - 0.52493
   * - settle_error_mv
     - 0.3125
     - 0.5501
     - 0.42846
     - 0.065269
   * - settle_time_ns
     - 90.543
     - 118.66
     - 101.81
     - 8.5497
   * - tail_pp_mv
     - 0.001485
     - 0.017034
     - 0.0043777
     - 0.0036422
   * - cm_tail_pp_mv
     - 0.008216
     - 0.0090162
     - 0.0085219
     - 0.00022725

The mean of a lies 6.7 sigma above its lower limit (1.9198) and 11.3 sigma below its upper limit (1.9782).

signoff's verdicts on the rows of the residue bench at ff:

::

   row settling, met on the schematic: 0.550102 mV (at most 2) at ff sample 2; 30 values from 0.3125 to 0.5501
   row stability_differential, met on the schematic: 0.0170342 mV (at most 1) at ff sample 24; 30 values from 0.001485 to 0.017034
   row stability_common_mode, met on the schematic: 0.00901621 mV (at most 2) at ff sample 1; 30 values from 0.008216 to 0.0090162
   row coefficient_a, met on the schematic: 1.93381 (at least 1.9198, at most 1.9782) at ff sample 26; 30 values from 1.9338 to 1.9472
   row common_mode_carry, met on the schematic: 0.19801 (at most 0.5) at ff sample 20; 30 values from 0.15515 to 0.19801
   row residue_solver_step, met on the schematic: 30.7986 ps (at most 50) at ff sample 2; 30 values from 30.152 to 30.799

