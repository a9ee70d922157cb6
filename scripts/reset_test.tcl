# Icarus reset test of the control, for signoff
# usage: tclsh scripts/reset_test.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "reset_test: $message"
    exit 1
}

set sources {rtl/control.sv tests/reset/reset_tb.sv}
foreach source $sources {
    if {![file isfile $source]} {
        fail "$source is missing"
    }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build reset]
}
file mkdir $work
set image [file join $work reset.vvp]
file delete -force $image

set build_log [file join $work reset_build.log]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& $build_log}]} {
    fail "the Icarus build failed, see $build_log"
}

# the bench prints its figures on stdout and the unknown bits it finds on stderr
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr}]} {
    fail "the simulation failed"
}
