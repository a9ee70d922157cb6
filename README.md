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

RESULTS_TABLE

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
