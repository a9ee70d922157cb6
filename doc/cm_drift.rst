Output common mode over 40 conversions
======================================

This page is written by ``make cm-drift`` (scripts/cm_table.tcl) from the run in
build/signoff/cm_drift.sim.cm_drift/spec/cm_drift, which simulated the whole converter on the schematic
netlists for 40 conversions at +0.9 FS at each corner. Each value is the amplifier output common
mode at the end of an amplify phase, in V. The drift compares the mean of the last ten phases
with the mean of phases 3 to 12.

.. list-table::
   :header-rows: 1

   * - Amplify phase
     - ss
     - ff
   * - 1
     - 0.9019
     - 0.9153
   * - 2
     - 0.9049
     - 0.9188
   * - 3
     - 0.9079
     - 0.9228
   * - 4
     - 0.9080
     - 0.9230
   * - 8
     - 0.9081
     - 0.9231
   * - 12
     - 0.9081
     - 0.9231
   * - 16
     - 0.9081
     - 0.9231
   * - 20
     - 0.9081
     - 0.9231
   * - 24
     - 0.9081
     - 0.9231
   * - 28
     - 0.9081
     - 0.9231
   * - 32
     - 0.9081
     - 0.9231
   * - 36
     - 0.9081
     - 0.9231
   * - 40
     - 0.9081
     - 0.9231
   * - Lowest (V)
     - 0.9019
     - 0.9153
   * - Highest (V)
     - 0.9081
     - 0.9231
   * - Drift (mV)
     - 0.03
     - 0.04
