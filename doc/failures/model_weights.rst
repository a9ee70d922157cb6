Stage-1 bit weights of the model
================================

The first weights deck sampled the input for 20 ns and held each bit at its reference for 8 ns.
Both were too short, and the model read the errors as CDAC1 mismatch.

At tt the bits were still settling when they were read, by 0.2 to 0.9 mV a nanosecond, so bit 2
came out 0.9 % short. At ss the input had not settled through the lvt sampling switches, whose
PMOS side is nearly off at -20 C and 1.71 V. The input gain read 3.5 % low against the bits, so
every weight read 4 % high and the spread between seeds grew tenfold. The model bench then gave an
SNDR of 48.5 to 54.9 dB at tt and 55.9 to 58.4 dB at ss, the same with every noise term off, and
a seventh harmonic at -58 dBc (signoff sim of the model bench, three seeds each).

The deck now samples for 230 ns, as the converter does, holds each bit for 50 ns and gives it
30 ns to return, and takes every step from the settled sample before any bit moved. The top plates
float, so the charge alone sets each final value. At ss seed 2 the six weights now lie within
0.03 % of the 13 : 8 : 5 : 3 : 2 : 1 ratio, and the model on that seed's block runs reads 76.95 dB
with every term on and 86.31 dB with none (model bench steps run by hand on the logs of that
seed). Those SNDR figures came before the ring-amplifier noise estimate was corrected (DC points
of the noise estimates), which lowered the SNDR with every term on to 66.7 to 68.6 dB.
