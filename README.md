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

Every figure below comes from simulations of the schematic netlists (no layout is drawn yet), in
the run of `.ci/run` on a clean clone of this revision: `signoff run signoff/rigshape.toml` ended
SIGNOFF OPEN (every miss is a part listed in signoff/pending), its spec check took 1945 s on 8
cores, and the project's own tests ended 29 passed, 0 failed. "Seeds" are the fixed mismatch seeds
of the row.

| Row | Limit | Result | Bench, corners, netlist |
|---|---|---|---|
| settling | at most 2 mV | 0.26 to 0.63 mV | residue, tt ss ff, 3 seeds each, schematic |
| stability_differential | at most 1 mV | 0.002 to 0.16 mV | residue, tt ss ff, 3 seeds each, schematic |
| stability_common_mode | at most 2 mV | 0.01 to 0.82 mV | residue, tt ss ff, 3 seeds each, schematic |
| coefficient_a | 1.9198 to 1.9782 | 1.9327 to 1.9734 | residue, tt ss ff, 3 seeds each, schematic |
| startup | at most 2 mV | 0.26 (tt), 0.22 (ss), 0.74 (ff) mV | startup, nominal, schematic |
| transfer_typical_monotonic | 0 | 0 | transfer_tt, tt, schematic |
| transfer_typical_linearity | at most 1.5 LSB | 0.10 LSB | transfer_tt, tt, schematic |
| transfer_corners | at most 2 LSB | 0.12 to 0.34 LSB | transfer, tt ss ff, 2 seeds each, schematic |
| analog_power | at most 120 uW | 40.0 uW | transfer_tt, tt, schematic |
| analog_power_stretch | at most 70 uW | 40.0 uW | transfer_tt, tt, schematic |
| sndr | at least 64 dB | not built | the model is not built yet |
| model_agreement | at most 1 LSB | not built | the model is not built yet |

Project rows from the design review: the end-point span of the transfer runs lies within 32 codes of
14746 (3.6 codes in transfer_tt, 0.4 to 6.1 codes in transfer), the stage-2 codes at +-0.9 FS stay
within 1 to 62 (15 to 56 seen), and cm_carry is at most 0.5 (0.02 to 0.06 in residue).

Further figures of this run: residue stage gain 15.94 to 16.11, k1 1.017 to 1.086, settling done
31 to 132 ns into amplify, ring-amplifier power 27.6 to 31.6 uW at tt, macro power 15 to 17 uW at ss and
97 to 106 uW at ff (transfer). One whole-converter level of transfer_tt took 502 s of CPU time
(cpu_s) with every bench of the run sharing the machine, and 227 s alone. The saved
nodes of each level (residue outputs, CDAC top plates, both comparator outputs and the cs2, cs1a,
cs1b and amp phase lines) are in `level.raw` of each `level_N` folder of the transfer_tt run, for
example build/signoff/rigshape/spec/transfer_tt/tt/level_0/level.raw after `make test`.

## Set-up

On a fresh machine, from the repository root:

    make         # netlists every cell, compiles the control and runs the typical transfer
    make test    # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
xschem, Icarus Verilog and tclsh with tcllib, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run`
installs the Debian packages that the image may lack and runs `make test`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item
stands in `signoff/pending`, which lists each unmet row with its figure and each part that is not
built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (tgate, swdrv, strongarm1, strongarm2, cdac1, cdac2, ringamp, cmfb) |
| spice/ | residue.spice and adc.spice, the levels above the leaves |
| rtl/ | control.sv and its d_cosim wrapper |
| benches/ | ngspice decks of the block benches |
| scripts/ | Tcl: transfer benches, deck assembly and measurements |
| signoff/ | configuration, the locked limits (copied unchanged) and the pending list |
| tests/ | the project's own tests; inputs written here are in tests/cases/ |
| doc/ | design review table and design failure notes |

Other make targets are `make netlists`, `make rtl`, `make transfer-tt`, `make cosim-smoke` and
`make test-recombination`.
