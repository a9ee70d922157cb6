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
cut from 20 to 19 units a side, which read a = 1.970. The last 1 % comes from one unit per side
from the CDAC2 top plate to ground. The top-plate parasitic had come out at 0.85 % of C2 on the
cdac bench, against the 2 % that a was centred for in the plan.

.. list-table:: Residue bench at tt without mismatch, extracted stage
   :header-rows: 1

   * - Run
     - a
     - k1
     - gain
   * - first extraction, schematic CDACs without fringe
     - 2.002
     - 0.978
     - 14.82
   * - with the CDAC fringe estimates
     - 2.043
     - 1.000
     - 15.90
   * - the same, one C_RES2 unit a side taken out of the extracted netlist
     - 1.970
     - 1.015
     - 15.90
