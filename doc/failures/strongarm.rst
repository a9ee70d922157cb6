StrongARM comparators
=====================

Two faults were met in the first cut of strongarm1 and strongarm2. Both were found with the
comparator testbench at tt before either cell was used in a larger bench.

Threshold that depended on the last decision
--------------------------------------------

The first cut fed the latch nodes straight into a NAND SR latch. A slow differential ramp moved the
threshold of strongarm2 to +4.7 mV with no mismatch at all. The NAND input on the side whose SR
output is low sees its series nmos conducting, so it loads its latch node more than the other side
does. The latch therefore leans towards repeating the previous decision, which in a SAR search acts
as an offset that follows the code.

A minimum inverter now buffers each latch node, and a NOR SR latch follows the inverters. Both latch
nodes see the same load in every state. The testbench searches the threshold once after a 0 and once
after a 1 and prints the difference as ``hysteresis1_mv`` and ``hysteresis2_mv`` (below 0.02 mV at
tt).

Input capacitance that drifted through reset
--------------------------------------------

With the tail left floating in reset, the tail node recharges through the input pair in weak
inversion after every decision, so the gate charge of the input pair keeps moving for a long time
after the clock falls. Measured 10 ns into reset, the first strongarm2 (input pair W 2 L 0.3) loaded
each input with 10.5 fF, or 6.6 to 12.6 fF over eight mismatch seeds, and about 1 fF was left once
the tail had settled 200 ns later. The CDAC2 top plate shares its charge with C_RES2 and C_RES1
while this comparator is in reset, so a load that depends on the time since the last decision would
move the coefficient a.

A small pmos now holds the tail at vdd while clk is low. The input pair is then off in reset, and
its load is the overlap and depletion capacitance alone. For strongarm2 this is 3.5 fF at both 10 ns
and 200 ns into reset, and strongarm1 shows 15 fF. A 1 mV input is still decided within 1.3 ns at
ss.
