DC points of the noise estimates
================================

ngspice estimates noise from a linearisation at the DC point, so each noise run is only as good as
the DC point that it finds. The first noise deck held two of its blocks at a DC point that they
never occupy in a conversion.

Comparators
-----------

With the clock high and both inputs at vcm, a StrongARM without mismatch sits at its balanced
point, and the input-referred noise between its integration nodes read 1.25 mV (strongarm1) and
1.82 mV (strongarm2) at tt. With the kit's mismatch on, the DC point latches, the gain collapses,
and the same analysis read 18.6 mV and 104 mV at ff. The 104 mV term buried the stage-2 codes of
the trim's staircase, and the trim refused it as too coarse (model bench at ff, two of three
seeds). A bisection on an input offset did not help, because the latched solutions are the ones
that the solver finds on both sides.

The comparators now have a deck of their own in which the kit's mismatch is switched off
(``.param MC_MM_SWITCH=0``), so each is at its balanced point, and the deck prints the imbalance of
the latch nodes, which the bench requires to be under 10 mV. They read 0.90 and 1.34 mV at ff.

Ring amplifiers
---------------

The residue stage was held in amplify with a noiseless 1 Tohm path from each output to its summing
node. The amplifier gates behind C_AZ and behind the stage coupling capacitor CST have no DC path
in amplify, so ngspice put them where the leakage currents balance. In most seeds the outputs sat
at the supply (common mode 1.71 to 1.85 V) and the output noise read anywhere from 0.3 to 16.6 mV,
which moved the model's SNDR at ff from 74.4 to 62.4 dB between seeds. Under signoff's
``ngbehavior=hsa`` the same deck found a different point than under the default, which is how the
16.6 mV case was found.

The noise deck now builds its residue stage from the schematic, with a noiseless 1 Gohm path across
each C_AZ and each CST as well as from each output to its summing node, and with C_RES2 on the
summing nodes, C_RES1 set a on the top plates and no reset switch on either, as in amplify. Every
stage then sits at its trip point, and the output common mode lies between 0.82 and 0.97 V at
tt, ss and ff with three seeds each. The deck prints it, and the bench refuses a run whose common
mode is more than 0.3 V from vcm. The output noise is integrated from 200 kHz, because the
auto-zero in every conversion removes the noise below about 1/(2 pi 0.8 us). It is dominated by the
flicker noise of the first two inverters and reads 7.1 to 9.7 mV at the output, 0.45 to 0.61 mV
referred to the input, which makes the ring amplifiers the largest term of the model (2.6e-8 to
4.7e-8 V^2 in band). The extraction's wiring is left out of this estimate.

Runs: ``signoff sim signoff/rigshape.toml model`` at tt, ss and ff with three seeds each, before
and after the change, and the noise decks of those runs repeated by hand with signoff's
.spiceinit.
