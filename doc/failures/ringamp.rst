Ring amplifier
==============

Three faults were met in the first cut of the ring amplifier. Each was found in a
single-ended test circuit of one half (summing node, C_F, CDAC2-sized load) and then
confirmed on the residue or start-up testbench.

Offset left after auto-zero
---------------------------

The first cut stored only the trip point of the first inverter on C_AZ. The second
inverter settles where the output stage balances, and its own trip-point mismatch
(about 40 mV sigma for minimum devices) reaches the summing node divided only by the
first-stage gain of about 12. Eight mismatch copies of one half at tt gave an output
offset of 65 mV sigma, against the 20 mV that the stage-2 range budget allows for the
whole pair.

A second, smaller error came from the two enable paths of the first inverter. The az
and en header switches are different devices, so their drops differ by the mismatch
of their thresholds, and the trip point stored in az is not the one used in amplify.
With 1 um headers this alone left 22 mV sigma at the output.

A second storage capacitor of 2 units now sits between the first and second
inverters, and the second inverter is shorted from the tap of its dead-zone resistor
during az, so the second inverter is on in az as well as in amplify. The header and
footer switches of both stages are 4 um and 2 um wide, which keeps their drops to a
few mV.

.. list-table:: Output offset of one half, eight mismatch copies at tt
   :header-rows: 1

   * - Version
     - Sigma (mV)
   * - first inverter stored, 1 um headers
     - 65
   * - both stages stored, 1 um headers
     - 22
   * - both stages stored, 4 um headers (as built)
     - 2.5

Loop gain at ff
---------------

With minimum-length output devices the output stage, which sits in weak inversion
once the amplifier has locked, gave a gain of only 11 to 15, and the loop gain at the
end of amplify was about 30 at ff, 85 C. The residue bench read G of 15.1 to 15.3
and a of 1.918 to 1.928 at ff, at the lower limit of a (1.9198) or under it.

A longer lvt pmos in the output stage raised the gain but collapsed the dead zone at
ss, -20 C, where the second stage runs at about 1 uA, and the output then hunted for
the whole amplify phase.

The output devices became a regular pmos of 2 um by 0.25 um and an nmos of 1.5 um by
0.5 um, with the dead-zone resistor at 2 x 20 kohm. They keep those lengths at the widths
of 4 and 2.5 um that the cold fast crossings later needed (Dead zone at crossed corners).

.. list-table:: Loop gain at the end of amplify, single-ended test circuit
   :header-rows: 1

   * - Output stage
     - tt
     - ss
     - ff
   * - 1/0.15 pmos, 0.5/0.15 nmos
     - 108
     - 220
     - 30
   * - 2/0.25 pmos, 1.5/0.5 nmos, lvt auto-zero switches
     - 207
     - 1060
     - 112
   * - as built, regular auto-zero switches
     - 691
     - 1111
     - 298

Leakage of the storage nodes at ff
----------------------------------

Both storage nodes float from the end of az (tick 7) to the start of amplify, and the
first cut used lvt auto-zero switches. At ff, 85 C their leakage moved the stored trip
points by some mV before amplify, by an amount that depended on how long the stages
had been off. The locked output then depended on the history of the amplifier: the
start-up testbench read 29 mV at ff, and the test circuit locked 6.4 mV apart when the
amplifier was enabled 0.9 tick later.

The auto-zero switches are regular-threshold pairs of 0.42 um by 0.15 um. The same
test now differs by 0.07 mV at ff, the start-up testbench reads 0.25 mV at tt and
0.73 mV at ff, and the loop gain at the end of amplify rose as in the last row above.
