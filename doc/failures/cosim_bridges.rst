Control in d_cosim and its bridges
==================================

Four faults were met while the conversion control was brought into ngspice-45 through d_cosim
and Icarus Verilog. Each one was reproduced in a small deck before the fix was taken.

Port wider than 32 bits
-----------------------

A wrapper with one 53-bit output vector never returned from the first transient step. The Icarus
shim keeps a port value in one 32-bit word and walks its bits with a 32-bit mask, so a wider port
loops forever. A 32-bit port ran and a 33-bit port hung. The wrapper now drives the phase lines in
two vectors (``out_low[0:31]`` and ``out_high[32:52]``). Both are declared ascending, because the
shim gives the first element of a d_cosim vector to the leftmost bit of the port.

Extra clock edges from the input bridge
---------------------------------------

With ``in_low`` below ``in_high`` the adc_bridge sends x while an edge crosses the gap, and a
counter in Verilog advanced twice for every clock period (0 to x and x to 1 are both rising
edges). The bridges now use one threshold at half the supply, and the wrapper also maps x to 0 on
every input.

Plusarg rewritten by the deck parser
------------------------------------

``"+conversions=build/file"`` inside ``sim_args`` stopped the deck with ``Undefined parameter
[build]``, because ngspice evaluates any ``name=word`` in a .model line as an expression, even
inside quotes. A numeric value such as ``+gain_coefficient=851`` is not affected. Decks pass the
file as ``+conversions+PATH``, which the wrapper accepts beside the ``=`` form.

Bridge output straight onto a gate
----------------------------------

A dac_bridge output tied directly to a swdrv input ended the transient with ``Timestep too small``
on the bridge branch at the start of a clock edge, at tt, ss and ff alike. A 1 milliohm series resistor
failed the same way, and 10 ohm was enough. Every phase line now reaches its swdrv through 1 kohm,
which stands for the output resistance of the standard cell that drives it.
