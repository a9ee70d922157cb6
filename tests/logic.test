package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of the files that a script needs, with some left out or replaced
proc project_copy {name files {replaced {}}} {
    set copy [makeDirectory $name]
    foreach file $files {
        file mkdir [file join $copy [file dirname $file]]
        if {[dict exists $replaced $file]} {
            set handle [open [file join $copy $file] w]
            puts -nonewline $handle [dict get $replaced $file]
            close $handle
        } else {
            file copy [file join $::root $file] [file join $copy $file]
        }
    }
    return $copy
}

proc run_script {copy script} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $copy work]
    set code [catch {exec tclsh [file join $copy scripts $script] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

set bench_text [read_text [file join $root tests logic logic_tb.sv]]
set reset_text [read_text [file join $root tests reset reset_tb.sv]]
set garbled_bench [string range $bench_text 0 [expr {[string length $bench_text] / 2}]]
set garbled_reset [string range $reset_text 0 [expr {[string length $reset_text] / 2}]]
set stand_in "module adc_analog; endmodule\n"
set failing_reset "module reset_tb; initial \$fatal(1, \"stopped\"); endmodule\n"

test logic-missing-model "a missing model is refused by name" -body {
    set copy [project_copy logic_missing {scripts/logic_bench.tcl rtl/control.sv tests/logic/logic_tb.sv}]
    run_script $copy logic_bench.tcl
} -cleanup {
    removeDirectory logic_missing
} -result {1 {logic_bench: model/adc_analog.sv is missing}}

test logic-garbled-bench "a bench cut in half fails the build" -body {
    set copy [project_copy logic_garbled \
        {scripts/logic_bench.tcl rtl/control.sv model/adc_analog.sv tests/logic/logic_tb.sv} \
        [dict create model/adc_analog.sv $stand_in tests/logic/logic_tb.sv $garbled_bench]]
    run_script $copy logic_bench.tcl
} -cleanup {
    removeDirectory logic_garbled
} -match glob -result {1 {logic_bench: the Verilator build failed, see *logic_build.log}}

test reset-missing-control "a missing control is refused by name" -body {
    set copy [project_copy reset_missing {scripts/reset_test.tcl tests/reset/reset_tb.sv}]
    run_script $copy reset_test.tcl
} -cleanup {
    removeDirectory reset_missing
} -result {1 {reset_test: rtl/control.sv is missing}}

test reset-garbled-bench "a reset bench cut in half fails the build" -body {
    set copy [project_copy reset_garbled {scripts/reset_test.tcl rtl/control.sv tests/reset/reset_tb.sv} \
        [dict create tests/reset/reset_tb.sv $garbled_reset]]
    run_script $copy reset_test.tcl
} -cleanup {
    removeDirectory reset_garbled
} -match glob -result {1 {reset_test: the Icarus build failed, see *reset_build.log}}

test reset-stopped-run "a simulation that stops with an error fails the test" -body {
    set copy [project_copy reset_stopped {scripts/reset_test.tcl rtl/control.sv tests/reset/reset_tb.sv} \
        [dict create tests/reset/reset_tb.sv $failing_reset]]
    run_script $copy reset_test.tcl
} -cleanup {
    removeDirectory reset_stopped
} -match glob -result {1 {*stopped*reset_test: the simulation failed}}

test reset-clean-run "the clean control prints its figures and no unknown bit" -body {
    set copy [project_copy reset_clean {scripts/reset_test.tcl rtl/control.sv tests/reset/reset_tb.sv}]
    run_script $copy reset_test.tcl
} -cleanup {
    removeDirectory reset_clean
} -match regexp -result {^0 {unknown_outputs = 0\nresets = 13\nclocks_checked = \d+}$}

cleanupTests
