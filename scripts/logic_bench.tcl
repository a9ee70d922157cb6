# self-checking bench of the control around the real-number model, for signoff
# usage: tclsh scripts/logic_bench.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

set sources {rtl/control.sv model/adc_analog.sv tests/logic/logic_tb.sv}
foreach source $sources {
    if {![file isfile $source]} {
        fail "$source is missing"
    }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
set objects [file join $work logic_obj]
set figures [file join $work logic.figures]
file delete -force $objects $figures

# One build job, and warnings of the model go to the log without stopping the build. The C++ is
# compiled without optimisation, since the build costs far more than the run: 49 s and 8 s of CPU
# in place of 92 s and 1 s.
set build_log [file join $work logic_build.log]
set command [list verilator --binary --top-module logic_tb --timescale 1ns/1ps --threads 1 -j 1 \
    -Wno-fatal -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -Mdir $objects -o logic_tb \
    {*}$sources]
if {[catch {exec {*}$command >& $build_log}]} {
    fail "the Verilator build failed, see $build_log"
}

# run with fixed seeds
set run_log [file join $work logic.log]
set command [list [file join $objects logic_tb] +verilator+seed+7 +verilator+rand+reset+2 \
    +figures=$figures]
if {[catch {exec {*}$command >& $run_log}]} {
    fail "the simulation failed, see $run_log"
}
if {![file isfile $figures]} {
    fail "the simulation wrote no figures, see $run_log"
}

set handle [open $figures r]
puts -nonewline [read $handle]
close $handle
