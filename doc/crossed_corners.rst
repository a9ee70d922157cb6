Crossed corners
===============

This page is written by ``make crossed`` (scripts/crossed_table.tcl) from the runs in
build/crossed, made by ``signoff sim sweeps/crossed.toml BENCH`` for the residue, startup,
comparator and cdac benches. Each bench ran once at each corner of sweeps/crossed.toml, without
mismatch. Corner names give the process, supply and temperature, and lowrc or highrc a
resistor and capacitor corner against the transistors. Wherever a bench holds the residue stage,
it is the extracted netlist of the drawn stage; the other cells are schematic, which is why
signoff's row lines below say "on the schematic".

Bench residue
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_mv
     - tail_pp_mv
     - cm_tail_pp_mv
     - a
     - k1
     - gain
     - cm_carry
     - settle_time_ns
     - window_step_ps
   * - ff_1v71_85c
     - 0.56519
     - 0.0031588
     - 0.010604
     - 1.943
     - 1.0724
     - 15.82
     - 0.23034
     - 54.377
     - 29.576
   * - ff_1v89_m20c
     - 0.26971
     - 0.003151
     - 0.0072263
     - 1.9437
     - 1.0701
     - 15.832
     - 0.19284
     - 47.18
     - 29.571
   * - ff_highrc_1v71_85c
     - 0.65343
     - 0.0034721
     - 0.010131
     - 1.9314
     - 1.0642
     - 15.856
     - 0.16404
     - 96.253
     - 29.576
   * - fs_1v71_85c
     - 0.56122
     - 0.0083466
     - 0.054271
     - 1.9402
     - 1.0714
     - 15.848
     - 0.18402
     - 53.475
     - 29.577
   * - fs_1v71_m20c
     - 0.36701
     - 0.02515
     - 0.17843
     - 1.9412
     - 1.072
     - 15.863
     - 0.18257
     - 56.217
     - 29.569
   * - fs_1v89_85c
     - 0.61252
     - 0.0032354
     - 0.012142
     - 1.9397
     - 1.0696
     - 15.863
     - 0.1812
     - 41.514
     - 29.577
   * - fs_1v89_m20c
     - 0.51948
     - 0.0035339
     - 0.011155
     - 1.9407
     - 1.0701
     - 15.878
     - 0.1787
     - 36.412
     - 29.577
   * - sf_1v71_85c
     - 0.455
     - 0.006479
     - 0.0094784
     - 1.9399
     - 1.0699
     - 15.864
     - 0.16245
     - 51.32
     - 29.569
   * - sf_1v71_m20c
     - 0.5063
     - 0.022254
     - 0.077668
     - 1.9403
     - 1.0697
     - 15.87
     - 0.18435
     - 66.534
     - 29.575
   * - sf_1v89_85c
     - 0.38495
     - 0.0055489
     - 0.0084092
     - 1.939
     - 1.0696
     - 15.861
     - 0.15296
     - 39.441
     - 29.57
   * - sf_1v89_m20c
     - 0.41493
     - 0.0078659
     - 0.0085269
     - 1.9399
     - 1.0682
     - 15.876
     - 0.15254
     - 33.898
     - 29.572
   * - ss_1v71_85c
     - 0.41559
     - 0.018711
     - 0.18892
     - 1.9375
     - 1.068
     - 15.887
     - 0.15787
     - 60.241
     - 29.577
   * - ss_lowrc_1v89_m20c
     - 0.46415
     - 0.068091
     - 0.28613
     - 1.95
     - 1.076
     - 15.874
     - 0.21061
     - 19.635
     - 29.577

signoff's verdicts on the rows of this bench:

::

   row settling, met on the schematic: 0.653434 mV (at most 2) at ff_highrc_1v71_85c; 13 values from 0.26971 to 0.65343
   row stability_differential, met on the schematic: 0.0680908 mV (at most 1) at ss_lowrc_1v89_m20c; 13 values from 0.003151 to 0.068091
   row stability_common_mode, met on the schematic: 0.286125 mV (at most 2) at ss_lowrc_1v89_m20c; 13 values from 0.0072263 to 0.28613
   row coefficient_a, met on the schematic: 1.9314 (at least 1.9198, at most 1.9782) at ff_highrc_1v71_85c; 13 values from 1.9314 to 1.95
   row common_mode_carry, met on the schematic: 0.230336 (at most 0.5) at ff_1v71_85c; 13 values from 0.15254 to 0.23034
   row residue_solver_step, met on the schematic: 29.5772 ps (at most 50) at fs_1v71_85c; 13 values from 29.569 to 29.577

Bench startup
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_mv
     - window_step_ps
   * - ff_1v71_85c
     - 0.2783
     - 29.575
   * - ff_1v89_m20c
     - 0.088813
     - 29.575
   * - ff_highrc_1v71_85c
     - 0.32706
     - 29.575
   * - fs_1v71_85c
     - 0.3387
     - 29.567
   * - fs_1v71_m20c
     - 0.17382
     - 29.568
   * - fs_1v89_85c
     - 0.27965
     - 29.567
   * - fs_1v89_m20c
     - 0.29832
     - 29.568
   * - sf_1v71_85c
     - 0.2576
     - 29.566
   * - sf_1v71_m20c
     - 0.43665
     - 29.571
   * - sf_1v89_85c
     - 0.11171
     - 29.569
   * - sf_1v89_m20c
     - 0.21282
     - 29.565
   * - ss_1v71_85c
     - 0.30827
     - 29.577
   * - ss_lowrc_1v89_m20c
     - 0.3233
     - 29.566

signoff's verdicts on the rows of this bench:

::

   row startup, met on the schematic: 0.436652 mV (at most 2) at sf_1v71_m20c; 13 values from 0.088813 to 0.43665
   row startup_solver_step, met on the schematic: 29.5771 ps (at most 50) at ss_1v71_85c; 13 values from 29.565 to 29.577

Bench comparator
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - failures
     - offset1_mv
     - offset2_mv
     - decision1_ns
     - decision2_ns
   * - ff_1v71_85c
     - 0
     - 0
     - 0
     - 0.67162
     - 0.83358
   * - ff_1v89_m20c
     - 0
     - 0
     - 0
     - 0.62457
     - 0.77598
   * - ff_highrc_1v71_85c
     - 0
     - 0
     - 0
     - 0.67162
     - 0.83358
   * - fs_1v71_85c
     - 0
     - 0
     - 0
     - 0.83085
     - 1.0742
   * - fs_1v71_m20c
     - 0
     - 0
     - 0
     - 0.86576
     - 1.1399
   * - fs_1v89_85c
     - 0
     - 0
     - 0
     - 0.77869
     - 1.052
   * - fs_1v89_m20c
     - 0
     - 0
     - 0
     - 0.79699
     - 1.0563
   * - sf_1v71_85c
     - 0
     - 0
     - 0
     - 0.74538
     - 0.91809
   * - sf_1v71_m20c
     - 0
     - 0
     - 0
     - 0.80306
     - 0.98789
   * - sf_1v89_85c
     - 0
     - 0
     - 0
     - 0.68233
     - 0.86367
   * - sf_1v89_m20c
     - 0
     - 0
     - 0
     - 0.69955
     - 0.85787
   * - ss_1v71_85c
     - 0
     - 0
     - 0
     - 0.9107
     - 1.1795
   * - ss_lowrc_1v89_m20c
     - 0
     - 0
     - 0
     - 0.85705
     - 1.1411

signoff's verdicts on the rows of this bench:

::

   row comparator_decisions, met on the schematic: 0 (at most 0) at ss_1v71_85c; 13 values from 0 to 0

Bench cdac
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - failures
     - cdac2_parasitic_pct
   * - ff_1v71_85c
     - 0
     - 0.9267
   * - ff_1v89_m20c
     - 0
     - 0.93097
   * - ff_highrc_1v71_85c
     - 0
     - 0.66976
   * - fs_1v71_85c
     - 0
     - 0.7988
   * - fs_1v71_m20c
     - 0
     - 0.80198
   * - fs_1v89_85c
     - 0
     - 0.75131
   * - fs_1v89_m20c
     - 0
     - 0.78461
   * - sf_1v71_85c
     - 0
     - 0.79419
   * - sf_1v71_m20c
     - 0
     - 0.78804
   * - sf_1v89_85c
     - 0
     - 0.79265
   * - sf_1v89_m20c
     - 0
     - 0.79195
   * - ss_1v71_85c
     - 0
     - 0.68535
   * - ss_lowrc_1v89_m20c
     - 0
     - 0.95019

signoff's verdicts on the rows of this bench:

::

   row cdac_decisions, met on the schematic: 0 (at most 0) at ss_1v71_85c; 13 values from 0 to 0
   row cdac2_top_parasitic, met on the schematic: 0.950187 % (at most 3.5) at ss_lowrc_1v89_m20c; 13 values from 0.66976 to 0.95019

