XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tgate swdrv strongarm1 strongarm2 cdac1 cdac2 ringamp cmfb
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl model flow plots transfer-tt test unit-tests signoff test-recombination cosim-smoke cm-drift layout layout-plot mismatch crossed dead-zone-check
all: netlists rtl model layout flow transfer-tt

netlists: $(NETLISTS)

# xschem can exit 0 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.ends' $@ || { echo "netlist of $< is incomplete" >&2; rm -f $@; exit 1; }

rtl: build/rtl/control_cosim.vvp

layout: build/layout/residue.gds

model: build/model/model_tb

# Verilator leaves its objects beside the binary; it is built for any x86-64, never -march=native
build/model/model_tb: model/model_tb.sv model/adc_analog.sv rtl/control.sv
	@mkdir -p $(@D)
	verilator --binary --timing -O2 --top-module model_tb -Mdir build/model/obj -o model_tb $^ > build/model/verilator.log 2>&1 || \
	    { cat build/model/verilator.log >&2; exit 1; }
	cp build/model/obj/model_tb $@.new && mv $@.new $@

# Magic takes its commands on standard input
build/layout/residue.gds: layout/residue.tcl layout/ringamp.tcl
	@mkdir -p $(@D)
	cd $(@D) && printf 'source ../../layout/residue.tcl\nload residue\ngds write residue.gds\nquit -noprompt\n' | \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > residue.log 2>&1
	@grep -q 'Generating output for cell residue' $(@D)/residue.log || { echo "magic wrote no residue layout, see $(@D)/residue.log" >&2; rm -f $@; exit 1; }

layout-plot: doc/residue_layout.png

# the control through the kit's stock OpenROAD flow, in build/flow
flow: build/flow/results/sky130hd/control/base/6_final.gds

build/flow/results/sky130hd/control/base/6_final.gds: rtl/control.sv flow/config.mk flow/constraint.sdc flow/run.tcl
	tclsh flow/run.tcl

doc/control_layout.png: build/flow/results/sky130hd/control/base/6_final.gds flow/layout_plot.py
	$(PYTHON_EXE) flow/layout_plot.py $< $@

doc/residue_layout.png: build/layout/residue.gds scripts/layout_plot.py
	$(PYTHON_EXE) scripts/layout_plot.py $< $@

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

transfer-tt: netlists rtl model layout
	signoff sim signoff/rigshape.toml transfer_tt --corner tt

test: unit-tests signoff

unit-tests: netlists rtl model layout
	tclsh tests/all.tcl build/tests/summary

# Each configuration gets its own share of the cores through -j, and a command bench, which signoff
# counts as one run, starts its further simulations only on the tokens of a pool that holds the
# rest, so that no more simulations run at once than there are cores. On four or more cores the
# drawn stage takes an eighth (at least one), the pool an eighth and the converter the rest, side by
# side; on fewer, each configuration takes them all in turn and there is no pool. The drawn stage's
# cores join the pool when its run has ended. signoff divides the converter's share among its three
# faults, so that share is kept at six on eight cores. Each log is printed when its run has ended.
CORES ?= $(shell nproc)
SIGNOFF_DRAWN := signoff/residue.toml
SIGNOFF_REST := $(filter-out $(SIGNOFF_DRAWN),$(CONFIGS))
POOL := $(CURDIR)/build/pool

signoff: netlists rtl model layout
	@mkdir -p build/signoff_logs; rm -rf $(POOL); \
	run() { log=build/signoff_logs/$$(basename $$2 .toml).log; \
	    echo "signoff run -j $$1 $$2 > $$log"; signoff run -j $$1 $$2 > $$log 2>&1; code=$$?; \
	    echo; echo "signoff run -j $$1 $$2"; cat $$log; return $$code; }; \
	status=0; \
	if [ $(CORES) -lt 4 ]; then \
	    for config in $(SIGNOFF_DRAWN) $(SIGNOFF_REST); do run $(CORES) $$config || status=1; done; \
	else \
	    drawn=$$(( $(CORES) / 8 )); [ $$drawn -ge 1 ] || drawn=1; pool=$$(( $(CORES) / 8 )); \
	    rest=$$(( $(CORES) - drawn - pool )); \
	    if [ $$pool -gt 0 ]; then \
	        mkdir -p $(POOL); for token in $$(seq $$pool); do : > $(POOL)/token_$$token; done; \
	        echo "pool of $$pool tokens for the command benches' further simulations in $(POOL)"; \
	        export RIGSHAPE_POOL=$(POOL); \
	    fi; \
	    ( run $$drawn $(SIGNOFF_DRAWN); code=$$?; \
	      if [ $$pool -gt 0 ]; then for token in $$(seq $$drawn); do : > $(POOL)/token_drawn_$$token; done; fi; \
	      exit $$code ) & pid=$$!; \
	    for config in $(SIGNOFF_REST); do run $$rest $$config || status=1; done; \
	    wait $$pid || status=1; \
	fi; \
	exit $$status

# datasheet plots from the runs that make test leaves; the residue stage is simulated again for
# its waveform, on one thread
plots:
	@command -v gnuplot >/dev/null || { \
	    export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update -q && apt-get install -y -q gnuplot-nox || { echo "could not install gnuplot-nox" >&2; exit 1; }; \
	}
	tclsh scripts/plots.tcl build/signoff/rigshape build/signoff/residue doc/plots

# 40 conversions at ss and ff, too long for CI; the table is committed
cm-drift: netlists rtl layout
	signoff sim sweeps/cm_drift.toml cm_drift
	tclsh scripts/cm_table.tcl build/signoff/cm_drift.sim.cm_drift/spec/cm_drift > build/cm_drift.rst
	mv build/cm_drift.rst doc/cm_drift.rst

SWEEP_JOBS ?= $(shell nproc)

# 30 mismatch seeds of the residue stage at tt, ss, ff and the crossing ff_1v71_m20c, too long for
# CI; the page is committed
mismatch: netlists rtl layout
	@rm -rf build/mismatch && mkdir -p build/mismatch
	@# a missed row is recorded, not a stop; the table script fails on any run without its figures
	@for corner in tt ss ff ff_1v71_m20c; do \
	    echo "signoff sim signoff/rigshape.toml residue --corner $$corner --samples 30"; \
	    signoff sim -j $(SWEEP_JOBS) signoff/rigshape.toml residue --corner $$corner --samples 30 --out build/mismatch/$$corner \
	        > build/mismatch/$$corner.log 2>&1; \
	    echo "signoff sim ended with status $$?" | tee -a build/mismatch/$$corner.log; \
	done
	tclsh scripts/mismatch_table.tcl build/mismatch > build/mismatch.rst
	mv build/mismatch.rst doc/mismatch.rst

# block benches at the crossings of process, supply, temperature and passives; the page is committed
crossed: netlists rtl layout
	@rm -rf build/crossed && mkdir -p build/crossed
	@# a missed row is recorded, not a stop; the table script fails on any run without its figures
	@for bench in residue startup comparator cdac; do \
	    echo "signoff sim sweeps/crossed.toml $$bench"; \
	    signoff sim -j $(SWEEP_JOBS) sweeps/crossed.toml $$bench --out build/crossed/$$bench \
	        > build/crossed/$$bench.log 2>&1; \
	    echo "signoff sim ended with status $$?" | tee -a build/crossed/$$bench.log; \
	done
	tclsh scripts/crossed_table.tcl build/crossed > build/crossed_corners.rst
	mv build/crossed_corners.rst doc/crossed_corners.rst

# the residue bench with both dead zones shorted, on a patched copy of the project, to show that its
# solver set-up still sees a ring; the figures are recorded in doc/design_review.rst
dead-zone-check:
	@rm -rf build/dead_zone && mkdir -p build/dead_zone
	rsync -a --exclude build --exclude .git ./ build/dead_zone/
	cd build/dead_zone && patch -p1 < tests/cases/dead_zone_shorted.patch
	$(MAKE) -C build/dead_zone netlists rtl layout
	@# rows are expected to miss here, so the exit status of the run is printed, not taken
	cd build/dead_zone && signoff sim -j $(SWEEP_JOBS) --schematic signoff/rigshape.toml residue --corner tt; \
	    echo "signoff sim ended with status $$?"
