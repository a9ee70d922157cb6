Coefficient a of the drawn residue stage
========================================

The first extraction of the drawn residue stage read a = 1.998 to 2.007 at tt over three seeds,
above the locked limit of 1.9782, and a stage gain of 14.8 to 15.2 where the schematic read 16.0.

Cause
-----

Magic extracts each MIM unit as the kit's device plus about 1.4 to 1.9 fF of fringe between its
top plate and its bottom plate, which the kit's model (area only) leaves out. In the drawn stage
every unit group therefore grew by about 7 %, while the CDACs, which are not drawn, kept their
schematic units. C_F grew by 8.5 % (12.4 fF in all) against a CDAC1 that did not grow, so the gain
fell to 14.8. The plates of C_RES2 also carry about 22 fF of wiring beside their 28 fF of unit
fringe (12.9 fF of it to vssa), because the pair's bus, exits and three switches sit on them,
which grew C_RES2 by 12.7 % against C_F's 8.5 %.

Fix
---

The CDAC schematics now carry a fringe estimate of 1.45 fF a unit from the top plate to each
bottom plate, as the drawn array showed, so drawn and undrawn units scale alike. With that in
place the extracted stage read a = 2.043 and a gain of 15.90 at tt without mismatch, and C_RES2 was
cut from 20 to 19 units a side, which read a = 1.970.

The drawn stage was then changed in three ways that each moved a down: vssa shields between the
C_RES2 bus and set a, between the two C_RES1 sets and between set b and C_F's bottom plate cut the
couplings of the floating pairs from 3.2 to 0.6 fF (res2p to res1ap) and from 5.7 to 0.7 fF (res1bp
to feedp); the dead-zone clamp went into both ring amplifiers; and a grounded MIM unit had been put
on each CDAC2 top plate while a still read high. With all three, a read 1.922, 1.919 and 1.922 at
tt, ss and ff, the last under the lower limit of 1.9198. The grounded unit was taken out again,
which raised a by 1 %.

.. list-table:: Residue bench without mismatch, extracted stage
   :header-rows: 1

   * - Run
     - a
     - k1
     - gain
   * - first extraction, schematic CDACs without fringe, tt
     - 2.002
     - 0.978
     - 14.82
   * - with the CDAC fringe estimates, tt
     - 2.043
     - 1.000
     - 15.90
   * - the same, one C_RES2 unit a side taken out of the extracted netlist, tt
     - 1.970
     - 1.015
     - 15.90
   * - shields, clamp and a grounded unit on each CDAC2 top plate; tt, ss, ff
     - 1.922, 1.919, 1.922
     - 1.062, 1.061, 1.064
     - 15.88, 15.89, 15.81
   * - as built, without the grounded unit; tt, ss, ff
     - 1.941, 1.938, 1.941
     - 1.070, 1.069, 1.072
     - 15.88, 15.89, 15.81

The last two rows are ``signoff sim signoff/residue.toml residue --corner C --samples 0`` on the
layout that ``make layout`` builds. The as-built a lies 0.4 % under the centre of the window; the
next step of the CDAC2 unit count would move it by about 0.3 % by analysis and would change the stage-2 range,
so it is left there, and the margin over mismatch is in the mismatch table (``make mismatch``).
