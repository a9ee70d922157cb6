XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tgate swdrv strongarm1 strongarm2 cdac1 cdac2 ringamp cmfb
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl transfer-tt test unit-tests signoff test-recombination cosim-smoke cm-drift
all: netlists rtl transfer-tt

netlists: $(NETLISTS)

# xschem can exit 0 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.ends' $@ || { echo "netlist of $< is incomplete" >&2; rm -f $@; exit 1; }

rtl: build/rtl/control_cosim.vvp

build/rtl/control_cosim.vvp: rtl/control_cosim.sv rtl/control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/tests/recombination.vvp: tests/recombination/recombination_tb.sv rtl/control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test-recombination: build/tests/recombination.vvp tests/cases/recombination.vectors
	vvp -n $< +vectors=tests/cases/recombination.vectors

# ngspice exits 0 after a failed check, so the log is read
cosim-smoke: build/rtl/control_cosim.vvp
	ngspice -b benches/cosim_smoke.sp > build/cosim_smoke.log 2>&1
	grep -E '^[a-z0-9_]+ = ' build/cosim_smoke.log
	grep -qx 'failures = 0' build/cosim_smoke.log

transfer-tt: netlists rtl
	signoff sim signoff/rigshape.toml transfer_tt --corner tt

test: unit-tests signoff

unit-tests: netlists rtl
	tclsh tests/all.tcl build/tests/summary

signoff: netlists rtl
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# 40 conversions at ss and ff, too long for CI; the table is committed
cm-drift: netlists rtl
	signoff sim sweeps/cm_drift.toml cm_drift
	tclsh scripts/cm_table.tcl build/signoff/cm_drift.sim.cm_drift/spec/cm_drift > build/cm_drift.rst
	mv build/cm_drift.rst doc/cm_drift.rst
