# rigshape

rigshape is a telemetry ADC macro for a power-management chip, in SKY130 at 1.8 V. It samples the
sensed rail voltage and inductor current at 1 MS/s and resolves a 62.5 kHz band (OSR 8). The
converter is a two-stage pipelined SAR with second-order error-feedback noise shaping. Stage 1
resolves 5 bits in six decisions on a 128-unit MIM CDAC with bottom-plate sampling. A
pseudo-differential pair of self-biased ring amplifiers with auto-zero amplifies the residue by 16
onto a 77-unit stage-2 CDAC, which resolves 6 bits. The stage-2 error is charge-shared onto C_RES2
and two alternating C_RES1 sets and fed back, giving NTF = (1 - 1.949 z^-1 + z^-2) / G.

```
 vinp, vinn (500 ohm)           vrefp 1.3 V, vrefn 0.5 V, vcm 0.9 V (10 ohm)
      |
 +----v-------------+   top plates   +--------------------+  outp, outn  +----------------+
 | cdac1 x 2        |--------------->| residue            |------------->| cdac2 x 2      |
 | 128 Cu a side    |                | ringamp x 2, cmfb  |              | 77 Cu a side   |
 | strongarm1       |<---------------| C_F, C_RES2,       |<-------------| strongarm2     |
 +------+-----------+  -e2[n-2]      | C_RES1 a and b     |  e2 sharing  +-------+--------+
        | cmp1                        +---------^----------+                      | cmp2
        |                                       | phase lines                     |
 +------v---------------------------------------+-------------------------------v--------+
 | swdrv bank (53 lines)  <-  control (SystemVerilog): phases, both searches, C_RES1      |
 |                            alternation, overload reset, data_out = 512 D1 + D2 gc / 64 |
 +----------------------------------------------------------------------------------------+
```

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of revision 677e208 unless it
names another run: `signoff run signoff/rigshape.toml` and `signoff run signoff/residue.toml` ran
side by side and both ended SIGNOFF PASS. The project's own tests ended 191 passed, 0 failed. The
whole `.ci/run` took 927 s (15.5 minutes) of wall time and 86.0 core-minutes of CPU on 8 cores,
with at most 8 simulators alive at once (load average 5.6 on the mean, 8.2 at its peak), and the
per-bench budgets taken from it add up to 102.0 core-minutes. This machine ran the same decks 2.4
to 3.1 times faster than the machine of the CI run of revision 630b4b2, so these figures are its
own, and no run on 2 cores has been made (doc/failures/level_time.rst). The residue
stage is drawn (layout/residue.tcl), and every bench that holds it (residue, startup, both transfer
benches and the model's coefficient run) simulates its extracted netlist; the CDACs, comparators
and drivers around it are schematic. "Seeds" are the fixed mismatch seeds of the row. Model figures
come from the real-number model in Verilator (model/), whose parameters come from block runs of the
same corner and seed inside the bench. Its noise terms are estimates from .noise. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` would mean that every failed item
stands in signoff/pending. doc/failures/level_time.rst gives the CPU and budget of each bench in
that run and the earlier runs.

| Row | Limit | Result | Bench, corners, netlist |
|---|---|---|---|
| settling | at most 2 mV | 0.32 to 0.61 mV | residue, tt ss ff, 3 seeds each, extracted |
| stability_differential | at most 1 mV | 0.0022 to 0.21 mV | residue, tt ss ff, 3 seeds each, extracted |
| stability_common_mode | at most 2 mV | 0.0088 to 0.27 mV | residue, tt ss ff, 3 seeds each, extracted |
| coefficient_a | 1.9198 to 1.9782 | 1.9348 to 1.9443 | residue, tt ss ff, 3 seeds each, extracted |
| settling_ff_1v71_m20c (project row) | at most 2 mV | 0.48 to 0.58 mV | residue, ff with vdda 1.71 V and -20 C, 3 seeds, extracted |
| coefficient_a_ff_1v71_m20c (project row) | 1.9198 to 1.9782 | 1.9398 to 1.9458 | residue, ff with vdda 1.71 V and -20 C, 3 seeds, extracted |
| startup | at most 2 mV | 0.10 to 0.30 mV | startup, tt ss ff and ff at 1.71 V and -20 C, extracted |
| transfer_typical_monotonic | 0 | 0 | transfer_tt, tt, extracted |
| transfer_typical_linearity | at most 1.5 LSB | 0.34 LSB | transfer_tt, tt, extracted |
| transfer_corners | at most 2 LSB | 0.000 to 0.383 LSB | transfer, tt ss ff, 2 seeds each, extracted |
| analog_power | at most 120 uW | 60.3 uW | transfer_tt, tt, extracted |
| analog_power_stretch | at most 70 uW | 60.3 uW | transfer_tt, tt, extracted |
| model_agreement | at most 1 LSB | 0.36 LSB | transfer_tt, tt: model against extracted |
| sndr | at least 64 dB | 65.8 to 66.8 dB | model, tt ss ff, 3 seeds each |
| sndr_stretch (gates nothing) | at least 72 dB | 65.8 to 66.8 dB, missed | model, tt ss ff, 3 seeds each |
| logic_bench | 0 failures | 0 | logic: control.sv around the model, 1424 words, 92,158 half ticks |
| logic_reset | 0 unknown outputs | 0 | reset: Icarus, 13 resets, 1430 clocks |
| flow_violations | 0 | 0 | flow: OpenROAD flow of control.sv, sky130hd |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 2.346 and 0.293 ns | flow, slow corner, 5 % derate |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 6.488 and 0.100 ns | flow, fast corner, 5 % derate |
| settling (drawn stage) | at most 2 mV | 0.37 to 0.47 mV | residue in signoff/residue.toml, tt ss ff, extracted |
| coefficient_a_drawn | 1.9198 to 1.9782 | 1.9382 to 1.9415 | coefficient (the model's coefficient run) in signoff/residue.toml, tt ss ff, extracted |

Other project rows: the end-point span of the transfer runs lies within 32 codes of 14746 (1.6 codes
in transfer_tt, 0.1 to 5.4 codes in transfer), the stage-2 codes at +-0.9 FS stay within 1 to 62
(15 to 56 seen), cm_carry is at most 0.5 (0.152 to 0.194 in residue), both comparators and both CDACs
decide every step (0 failures), the CDAC2 top-plate parasitic is 0.69 to 0.92 % of C2 (at most
3.5 %), the solver step over the measured windows is 29.6 ps (at most 50 ps) in the residue and
start-up benches, and the smallest gap from a phase line's break to a conflicting make is 10,858 ps and 12,458 ps at ss and ff
(at least 100 ps, phases bench). The planted faults were caught: the StrongARM precharge fault by
comparator_decisions, the CDAC1 MSB drawn a unit short by sndr (46.5 to 46.9 dB), the C_RES1
alternation on the wrong period by logic_bench (phase check), and the summing-node strap in the
layout by coefficient_a_drawn (a 1.891 to 1.902).

The model at each corner and seed takes G, a, k1, the residue-stage offset and the stage-2 step
from a four-conversion run of the residue bench's netlist with the stage-2 comparator held in
reset, the six stage-1 weights from a deck of both
CDAC1 halves, and seven noise terms from .noise (doc/failures/noise_operating_point.rst gives the
DC points). The G trim (scripts/trim.tcl) on the model's DC staircase picked gain_coefficient
858 to 865, and every transistor row used the value of its own corner and seed. Over the nine model
runs the largest in-band terms were the ring amplifiers (4.3e-08 to 5.8e-08 V^2, mostly flicker noise of
their first inverters) and CDAC1 sampling (5.8e-10 to 6.6e-09 V^2). The frozen auto-zero noise of C_AZ
read -1.6e-09 to 4.5e-09 V^2, and it and the comparator and C_RES terms lay within the resolution of one
record, a few 1e-9 V^2. With
every noise term off the model reads 78.9 to 85.5 dB, so noise sets the SNDR, and the 72 dB stretch row
would need the ring-amplifier noise power cut to about a fifth. No stage-2 top or bottom code was seen at
+-0.9 FS or in the tone with 3 sigma stage-1 comparator offsets (overload_count 0). In transfer_tt
the model's levels (means of 256 conversions) lay within 0.36 LSB of the transistor averages, against
a bound of 0.42 LSB for the shaped stage-2 error that a four-conversion average keeps, and the
model replaying the transistor's decisions and fed-back errors reproduced the residue-stage output
within 2.4 mV. The corner transfer benches print the same comparison (0.18 to 0.62 LSB,
2.4 to 15.5 mV); there the block runs draw their own mismatch from the seed, so the CDAC1
weights of the model are not those of the whole-converter deck, and no row judges it.

The control (rtl/control.sv) routes in sky130hd with 728 cells on 16,000 um2 of core.

![Control after the OpenROAD flow](doc/control_layout.png)

The datasheet (doc/datasheet.rst) gives the pins, the output word, the trim and every figure with its
source.

The drawn residue stage (both ring amplifiers with C_AZ and CST, C_F, C_RES2, both C_RES1 sets,
the CMFB and their switches) is 22,788 um2 (residue.area_um2, reported only); its DRC (KLayout
and Magic), LVS and extraction pass in signoff/residue.toml.

![Drawn residue stage](doc/residue_layout.png)

Outside CI, `make mismatch` ran the residue bench with 30 seeds at tt, ss, ff and ff_1v71_m20c on
the extracted stage of revision a138c05 (doc/mismatch.rst), which 677e208 leaves unchanged. Every
row was met in all 120 runs: a lay between 1.9310 and 1.9579, with a sigma of 0.0037 to 0.0056, so
its mean lies at least 4.4 sigma inside both limits, and settle_error_mv was at most 0.64 mV.
`make crossed` ran the residue, startup, comparator and cdac benches on the same revision, without
mismatch, at the 13 crossings of process, supply, temperature and passives that sweeps/crossed.toml
lists (doc/crossed_corners.rst), and every row of the four benches was met at each of them. ff at
1.71 V and -20 C, which that run does not include, is the corner ff_1v71_m20c of the converter
configuration, where the settling and coefficient rows hold three seeds in CI (0.48 to 0.58 mV and
a 1.9398 to 1.9458 in the run above). doc/failures/dead_zone.rst gives the misses of the earlier
stage at these crossings, their cause and the fix.

## Set-up

On a fresh machine, from the repository root:

    make         # netlists every cell, builds the control and the model, draws the residue stage,
                 # runs the control through the OpenROAD flow and runs the typical transfer
    make test    # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and tclsh with tcllib, and the SKY130 PDK under
`$PDK_ROOT`. `make plots` also needs gnuplot, which it installs from the Debian package
gnuplot-nox when it is missing. `.ci/run` installs the Debian packages that the image may lack, runs `make test` and
prints the wall time and CPU of the whole run, the load average and the most simulators alive at
once, the CPU of every bench, block run and fault (scripts/cpu_table.tcl, from a record that every
ngspice run appends in CI and the CPU that each command bench prints), signoff/pending and the
count of the project's own tests. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item
stands in `signoff/pending`, which lists each unmet row with its figure and each part that is not
built yet.

`make test` gives each configuration its own share of the cores through `signoff run -j`, so that
no more simulations run at once than there are cores. signoff counts a command bench as one run,
so such a bench starts its further simulations only on the tokens of a pool (lock files in
build/pool) that the Makefile sets aside. On eight cores the drawn stage takes one core, the pool
one and the converter six, side by side. On fewer than four cores the configurations run one
after the other with every core and there is no pool. `make test CORES=N` sets the count.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (tgate, swdrv, strongarm1, strongarm2, cdac1, cdac2, ringamp, cmfb) |
| spice/ | residue.spice and adc.spice, the levels above the leaves |
| layout/ | Magic Tcl that draws the residue stage and its ring amplifier |
| rtl/ | control.sv and its d_cosim wrapper |
| model/ | the real-number model of the analog part (adc_analog.sv) and its testbench for Verilator |
| flow/ | the OpenROAD flow of the control: config.mk, constraint.sdc and run.tcl |
| benches/ | ngspice decks of the block benches |
| scripts/ | Tcl: transfer, phase, model, logic and reset benches, block runs, spectrum, G trim, deck assembly, measurements, sweep pages and plots |
| signoff/ | configurations, the locked limits (copied unchanged) and the pending list |
| sweeps/ | configurations of the runs outside CI: crossed corners and the common-mode record |
| tests/ | the project's own tests; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failure notes, the mismatch, crossed-corner and common-mode pages, plots |

Other make targets are `make netlists`, `make rtl`, `make model` (build/model/model_tb),
`make layout` (build/layout/residue.gds), `make flow` (build/flow), `make layout-plot`
(doc/residue_layout.png), `make doc/control_layout.png`, `make plots` (doc/plots/ from the runs
that `make test` leaves in build/signoff), `make transfer-tt`, `make cosim-smoke` and
`make test-recombination`. The production trim is `tclsh scripts/trim.tcl CAPTURE -out FILE`
(doc/datasheet.rst, Gain trim). Outside CI, `make mismatch`, `make crossed` and `make cm-drift` write
their pages under doc/, and `make dead-zone-check` runs the residue bench with both dead zones
shorted on a patched copy.
