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
     - 0.9020
     - 0.9107
   * - 2
     - 0.9013
     - 0.9113
   * - 3
     - 0.9017
     - 0.9112
   * - 4
     - 0.9017
     - 0.9112
   * - 8
     - 0.9017
     - 0.9112
   * - 12
     - 0.9017
     - 0.9112
   * - 16
     - 0.9018
     - 0.9112
   * - 20
     - 0.9017
     - 0.9112
   * - 24
     - 0.9018
     - 0.9112
   * - 28
     - 0.9017
     - 0.9112
   * - 32
     - 0.9030
     - 0.9104
   * - 36
     - 0.9017
     - 0.9112
   * - 40
     - 0.9018
     - 0.9112
   * - Lowest (V)
     - 0.9013
     - 0.9103
   * - Highest (V)
     - 0.9030
     - 0.9113
   * - Drift (mV)
     - 0.63
     - 0.42
