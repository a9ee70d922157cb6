Control file names under a mixed-case folder
============================================

The whole-converter decks run the control in d_cosim under Icarus, and the deck hands it the
compiled image and the files it writes (conversions, decisions) in the model's sim_args. ngspice
lowercases those strings. The names were absolute, so a checkout below a folder with upper-case
letters handed Icarus a path that does not exist.

Seen in a ``.ci/run`` on a clean clone of revision a5ba2d5 under /tmp/rigshape_ci.i5TK: every
level run printed ``/tmp/rigshape_ci.i5tk/rigshape/build/rtl/control_cosim.vvp: Unable to open
input file`` and then waited without using CPU (2 s of CPU in 22 minutes), the phases bench
failed at ss and ff with ``smp1 does not rise at tick 0 of period 1``, and the transfer benches
would have run into their time limit. The run was stopped there. The clean-clone runs under
/work/ci_clone, a lower-case path, never showed it.

Fix
---

decks::logic names the image and both output files relative to the working directory that the
ngspice runs inherit, so only the project's own folder names reach ngspice, and a name that still
holds an upper-case letter fails at once with its name (tests/decks.test: cosim-lower,
cosim-upper, relative-up). ``signoff sim signoff/rigshape.toml phases --corner ss`` from a clone
under /tmp/RigCase.kJox then read phase_gap_ps 10859, as in the run of revision ed32b39.
The whole ``.ci/run`` on a clean clone of revision 6938799 under /tmp/rigshape_ci.MwHm ended
SIGNOFF PASS in both configurations, 169 passed, 0 failed.
