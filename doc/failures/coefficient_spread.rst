Spread of the coefficient a
===========================

Over 30 mismatch seeds of the landed schematic, a spread with a sigma of 0.0091 at ss against
0.0038 at tt, and a and k1 moved against each other. The capacitor ratios that set a match to
about 0.05 % at the kit's MIM mismatch, so the spread had another cause.

Sharing switches at ss
----------------------

The cause was found with single runs of the residue bench at ss, seed 3, each with the mismatch
of one group of devices turned off. The kit draws the mismatch of every device from one random
stream in netlist order, so each run kept every other device's draw unchanged: a copy of the kit's
device models with the mismatch term multiplied by zero took the place of the kit's models for that
group only. A run that kept the term gave the seed's own figures to five digits.

.. list-table:: Residue bench at ss, seed 3, schematic, 2 ns trapezoidal set-up
   :header-rows: 1

   * - Run
     - a
     - k1
   * - as landed (lvt nmos sharing switches, 3 um by 0.15 um)
     - 1.9327
     - 1.0859
   * - no mismatch in any device
     - 1.9672
     - 1.0428
   * - no mismatch in the ring amplifiers
     - 1.9374
     - 1.0855
   * - no mismatch in CDAC2 and its comparator
     - 1.9338
     - 1.0880
   * - no mismatch in the six sharing switches
     - 1.9699
     - 1.0396
   * - native nmos sharing switches, 1 um by 0.5 um
     - 1.9744
     - 1.0264

The sharing switches join the CDAC2 top plates to the floating pairs for one tick. At ss, 1.71 V
and -20 C, an lvt nmos with its gate at the supply has about 0.1 V of overdrive on a plate at
0.95 V, and its on-resistance rises steeply with the plate voltage and with its threshold:

.. list-table:: On-resistance at ss, 1.71 V, -20 C, gate at 1.71 V, no mismatch
   :header-rows: 1

   * - Plate voltage (V)
     - lvt nmos 3/0.15 (kohm)
     - native nmos 1/0.5 (kohm)
   * - 0.80
     - 1.5
     - 2.3
   * - 0.90
     - 6.7
     - 2.6
   * - 0.95
     - 22
     - 2.7
   * - 1.00
     - 91
     - 2.9

With 91 kohm against the series capacitance of the plates, the time constant is close to the
31 ns tick, so the share of e2 that reached C_RES2 followed the threshold mismatch of the two
switches. Whatever C_RES2 did not take was left on the top plates and taken by C_RES1 at the next
share, which is why k1 rose as a fell.

The sharing switches are now native nmos devices (sky130_fd_pr__nfet_03v3_nvt, 1 um by 0.5 um).
Their threshold is near zero, so they stay near 2.7 kohm over the plate range, and with the gate
at 0 V and the plates near 0.9 V they are held off by about 0.9 V of negative gate drive. The off
leakage at ff, 85 C with 0.2 V across is 2 pA, which moves a C_RES1 set by under 10 uV over the
two periods that it holds e2. On ss seeds 1 and 3, which read a = 1.9735 and 1.9327 with the lvt
switches, the native switches give 1.9745 and 1.9744.

On ss seed 3 the native switches read 1.9744 against 1.9699 for the lvt switches with their
mismatch turned off, so the native device itself raises a by about 0.2 % there (schematic). The
drawn stage is centred with the native switches in place (the page on the coefficient of the drawn
stage), and the spread over 30 seeds of the drawn stage is in the mismatch table that ``make
mismatch`` writes (doc/mismatch.rst).
