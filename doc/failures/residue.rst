Residue stage
=============

Three faults were met on the residue testbench around the first ring-amplifier cut.

Signal-dependent charge on the floating pairs
---------------------------------------------

C_RES2 and both C_RES1 sets are floating pairs, so nothing but the pair itself holds
the charge that a sharing switch leaves behind when it opens. With the tgate cell as
sharing switch, that charge depended on the plate voltage, so it scaled with e2 and
acted as a gain error. The residue bench read a = 2.015 at tt where the capacitor
ratio gives 1.95, and the pair voltage moved by 2.7 % when cs2 opened.

The sharing switches are single lvt nmos devices, 3 um by 0.15 um. In a sharing
testbench with e2 of 0.2 V and the top plates 50 mV above vcm, the change of the pair
voltage at the opening of the switch was -0.11 % at tt, +0.13 % at ss and -0.35 % at
ff. A 1.5 um device injected even less but did not finish sharing within a tick at
ss, 1.71 V, -20 C on a plate above 0.95 V.

Common-mode ringing with a larger CMFB
--------------------------------------

The CMFB caps raise the common-mode feedback factor above the differential one, and
a ring amplifier is only stable up to some feedback factor. With 8 units per
capacitor the common-mode factor was about 3.5 times the differential one, and at ss,
1.71 V, -20 C the output common mode rang at about 100 mV for the whole amplify phase
of period 3 of the residue bench, which follows the common-mode step on the stage-2
top plates.

The CMFB uses 4 units per capacitor. The common-mode gain from the summing nodes to
the outputs is about 9 instead of about 18 without CMFB, and the common mode settles
at every corner (cm_tail_pp_mv 1.83 at ss).

Common-mode spike in the tail window
------------------------------------

The CDAC2 top-plate switch opens at tick 28.5, inside the last 25 ns of amplify over
which cm_tail_pp_mv is taken. The channel charge of that switch moves the top plates
by about 3 mV for 0.2 ns, and the amplifier outputs follow through the CDAC2
capacitors because no amplifier can answer that fast. With the pmos of the switch
removed, the nmos alone gave a spike of the same size and the other sign. A larger CMFB did not help, because the outputs are driven through
the 1.5 pF of CDAC2 rather than loaded by it.

.. list-table:: cm_tail_pp_mv on the residue bench (limit 2 mV)
   :header-rows: 1

   * - Corner
     - Figure
   * - tt
     - 2.80
   * - ss
     - 1.83
   * - ff
     - 3.31

With a top-plate switch of 0.6 um nmos and 0.6 um pmos in cdac2 the figure was
1.39 mV at tt, but the top plate then resets with a time constant of about 25 ns at ss.
The fix taken moves the opening of the CDAC2 top plates (tsmp2) from tick 28.5 to
27.5. Bottom-plate sampling still holds, because the bottom plates follow the outputs
until smp2 falls at tick 29, and the spike now settles a tick before the sample is
taken. With that timing, ``signoff sim signoff/rigshape.toml residue`` (three mismatch
seeds at each of tt, ss and ff) read cm_tail_pp_mv from 0.01 to 0.82 mV.
