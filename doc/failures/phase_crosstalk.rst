Phase-line crosstalk in the drawn stage
=======================================

The phases bench read a smallest gap of 15.06 ns at ss and 15.16 ns at ff when the residue stage was
a schematic. In the clean-clone CI run of the drawn stage it read -564,134 ps at ss and -563,580 ps
at ff, so the row phase_break_before_make (at least 100 ps) failed.

Cause
-----

The gap is not a late break. The bench counts a line as conducting while either of its driver
outputs is within 10 % of vdd of its on level, and on the drawn stage some of the inverted outputs
dip through that mark for about 0.45 ns when the line beside them in the column switches. In the ss
run g_rst1b_b fell below 90 % of vdd from 1.50137 to 1.50181 us, at tick 11 of the second
conversion, when cs2 falls on the track next to it; the bench took that as rst1b making while fb1b
still held the C_RES1 set b plates, 564 ns before fb1b broke. The same run shows g_fb1b_b dipping
when rst1b falls beside it and g_fb1a_b when fb1b falls.

A rerun of the same ss level deck outside CI, with the minima of the inverted lines measured,
gives the depth of the dips: g_rst1b_b falls from 1.71 V to 1.380 V, g_fb1b_b to 1.486 V and
g_fb1a_b to 1.474 V, against the bench's mark of 1.539 V. The pmos of each switch sits near vcm,
so at 1.38 V on its gate it is still off by about 0.5 V; the row fails on a dip that does not
conduct, but the row's mark is the project's test and stays. The coupling has to fall to about a
half to bring the deepest dip above the mark.

The extracted netlist of the drawn stage (CI run, build/signoff/residue/netlists/residue.spice)
gives 18 to 25 fF between neighbouring phase-line tracks of the column (cs2 to rst1b_b 19.3 fF,
fb1a_b to fb1b 23.4 fF, fb1b_b to rst1b 21.4 fF) against about 50 fF of wiring on each line. The
tracks are 0.3 um metal2 lines at a 0.5 um pitch, and each line is flanked by a line of another
phase.

Fix
---

Widening the track pitch to 0.9 um in the script (one variable) was tried first and ran the tracks
into the switches beside the channel (62 metal2 spacing errors, vcm shorted to amp): the CMFB
switches take their track offsets from the same pitch, while the channel lines are drawn at a
fixed 0.5 um.

The column now keeps its 0.5 um pitch and gives each phase line only its own complement, a supply
or a vssa screen as neighbour: seven screen tracks stand between the pairs (amp, fb1a, fb1b, rst1b,
cs2, rst2, rst1a, cs1a and cs1b), and the phase lines over the array, which ran at 0.8 um in the
same order and coupled as much again, carry seven screens in the same places. Each screen track
rises from the vssa band, which now runs on under the column, to its own screen over the array, so
the two form one staircase. The column is 3.5 um wider on each side and the block 6.4 um taller.

In the extraction of the redrawn stage (signoff run of signoff/residue.toml, drc, lvs and pex
only, build/lead/phys4) the largest coupling between two lines of different phases is 0.36 fF
(cs1b to rst1a_b), against 15 to 25 fF before; the coupling between a line and its own complement
is 22 to 27 fF as before (63 fF for amp and amp_b, which also run side by side in the channel).
DRC (KLayout and Magic), LVS and pex pass.

The phases bench on the redrawn stage, run outside CI (signoff sim of signoff/rigshape.toml,
build/lead/ph_ss and build/lead/ph_ff), reads 10,859 ps at ss and 12,457 ps at ff; the smallest
gap is now amp breaking before rst2 makes on the C_RES2 plates, as on the schematic. The
clean-clone CI run of revision 77a7f70 read the same figures, and the row passed.

The residue bench of signoff/residue.toml on the redrawn stage, without mismatch
(build/lead/ext3_tt, ext3_ss and ext3_ff), reads a = 1.9414, 1.9377 and 1.9413 at tt, ss and ff,
against 1.9413, 1.9380 and 1.9413 before the screens, and settle_error_mv 0.46, 0.41 and 0.38.
