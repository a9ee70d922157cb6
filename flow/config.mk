project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = control
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/control.sv
export SDC_FILE = $(project)/flow/constraint.sdc

# abc takes its delay target in ps, and the flow would otherwise pass it the SDC's period in ns
export ABC_CLOCK_PERIOD_IN_PS = 31250

export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# signoff counts the flow as one run on one core
export NUM_CORES = 1
export OR_SEED = 1
