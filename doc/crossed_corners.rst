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
     - 1.0392
     - 0.070825
     - 0.01227
     - 1.933
     - 1.0855
     - 15.817
     - 0.21053
     - 174.74
     - 32.114
   * - ff_1v89_m20c
     - 7.527
     - 2.3908
     - 0.12293
     - 1.8739
     - 1.0706
     - 15.755
     - 0.17913
     - 227.8
     - 30.795
   * - ff_highrc_1v71_85c
     - 4.9594
     - 0.78249
     - 0.016899
     - 1.8843
     - 1.1022
     - 15.841
     - 0.15854
     - 214.13
     - 30.866
   * - fs_1v71_85c
     - 0.5363
     - 0.022428
     - 0.13865
     - 1.9403
     - 1.0725
     - 15.855
     - 0.19728
     - 104.04
     - 30.152
   * - fs_1v71_m20c
     - 0.36702
     - 0.093525
     - 0.4314
     - 1.9415
     - 1.0725
     - 15.869
     - 0.19378
     - 74.104
     - 30.795
   * - fs_1v89_85c
     - 0.57619
     - 0.0030289
     - 0.031233
     - 1.9391
     - 1.0711
     - 15.863
     - 0.17717
     - 113.75
     - 30.795
   * - fs_1v89_m20c
     - 0.52506
     - 0.0097835
     - 0.062268
     - 1.9412
     - 1.0707
     - 15.88
     - 0.17113
     - 78.524
     - 31.253
   * - sf_1v71_85c
     - 0.4037
     - 0.0060699
     - 0.026167
     - 1.9395
     - 1.0722
     - 15.864
     - 0.16071
     - 115.71
     - 30.265
   * - sf_1v71_m20c
     - 0.51449
     - 0.064643
     - 0.12801
     - 1.9414
     - 1.0709
     - 15.877
     - 0.17436
     - 91.374
     - 30.796
   * - sf_1v89_85c
     - 0.37853
     - 0.0051936
     - 0.0076577
     - 1.9388
     - 1.0705
     - 15.861
     - 0.12967
     - 99.504
     - 30.152
   * - sf_1v89_m20c
     - 0.4187
     - 0.020557
     - 0.037825
     - 1.9408
     - 1.0693
     - 15.879
     - 0.14231
     - 88.196
     - 30.795
   * - ss_1v71_85c
     - 0.41004
     - 0.042747
     - 0.19789
     - 1.9377
     - 1.069
     - 15.889
     - 0.1596
     - 81.9
     - 30.265
   * - ss_lowrc_1v89_m20c
     - 0.49032
     - 0.13211
     - 0.39753
     - 1.9508
     - 1.0757
     - 15.877
     - 0.20692
     - 34.618
     - 30.795

signoff's verdicts on the rows of this bench:

::

   row settling, missed on the schematic: 7.52697 mV (at most 2) at ff_1v89_m20c; 13 values from 0.36702 to 7.527, 2 outside
   row stability_differential, missed on the schematic: 2.39076 mV (at most 1) at ff_1v89_m20c; 13 values from 0.0030289 to 2.3908, 1 outside
   row stability_common_mode, met on the schematic: 0.431398 mV (at most 2) at fs_1v71_m20c; 13 values from 0.0076577 to 0.4314
   row coefficient_a, missed on the schematic: 1.8739 (at least 1.9198, at most 1.9782) at ff_1v89_m20c; 13 values from 1.8739 to 1.9508, 2 outside
   row common_mode_carry, met on the schematic: 0.210528 (at most 0.5) at ff_1v71_85c; 13 values from 0.12967 to 0.21053
   row residue_solver_step, met on the schematic: 32.1144 ps (at most 50) at ff_1v71_85c; 13 values from 30.152 to 32.114

Bench startup
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_mv
     - window_step_ps
   * - ff_1v71_85c
     - 0.67305
     - 30.85
   * - ff_1v89_m20c
     - 5.5635
     - 30.795
   * - ff_highrc_1v71_85c
     - 2.9682
     - 30.85
   * - fs_1v71_85c
     - 0.33136
     - 30.152
   * - fs_1v71_m20c
     - 0.15549
     - 30.265
   * - fs_1v89_85c
     - 0.28666
     - 30.152
   * - fs_1v89_m20c
     - 0.29126
     - 31.294
   * - sf_1v71_85c
     - 0.24591
     - 30.265
   * - sf_1v71_m20c
     - 0.36478
     - 30.265
   * - sf_1v89_85c
     - 0.085051
     - 30.152
   * - sf_1v89_m20c
     - 0.13401
     - 30.265
   * - ss_1v71_85c
     - 0.2778
     - 30.265
   * - ss_lowrc_1v89_m20c
     - 0.2562
     - 30.795

signoff's verdicts on the rows of this bench:

::

   row startup, missed on the schematic: 5.56352 mV (at most 2) at ff_1v89_m20c; 13 values from 0.085051 to 5.5635, 2 outside
   row startup_solver_step, met on the schematic: 31.2943 ps (at most 50) at fs_1v89_m20c; 13 values from 30.152 to 31.294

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
     - 0.92201
   * - ff_1v89_m20c
     - 0
     - 0.9311
   * - ff_highrc_1v71_85c
     - 0
     - 0.67307
   * - fs_1v71_85c
     - 0
     - 0.79822
   * - fs_1v71_m20c
     - 0
     - 0.80184
   * - fs_1v89_85c
     - 0
     - 0.7922
   * - fs_1v89_m20c
     - 0
     - 0.79393
   * - sf_1v71_85c
     - 0
     - 0.7928
   * - sf_1v71_m20c
     - 0
     - 0.78933
   * - sf_1v89_85c
     - 0
     - 0.78994
   * - sf_1v89_m20c
     - 0
     - 0.79885
   * - ss_1v71_85c
     - 0
     - 0.68371
   * - ss_lowrc_1v89_m20c
     - 0
     - 0.95012

signoff's verdicts on the rows of this bench:

::

   row cdac_decisions, met on the schematic: 0 (at most 0) at ss_1v71_85c; 13 values from 0 to 0
   row cdac2_top_parasitic, met on the schematic: 0.950117 % (at most 3.5) at ss_lowrc_1v89_m20c; 13 values from 0.67307 to 0.95012

