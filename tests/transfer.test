package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts transfer.tcl]

proc run_transfer {environment args} {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

set fake [list SIGNOFF_DIR [makeDirectory transfer_run] SIGNOFF_HEADER /nonexistent/header.spice \
    SIGNOFF_NETLIST /nonexistent/cells.spice SIGNOFF_VDD 1.8]

test outside-signoff "a run outside signoff fails" -body {
    run_transfer {} -0.9 0 0.9
} -match glob -result {1 *SIGNOFF_DIR is not set*}

test too-few-levels "two levels are refused" -body {
    run_transfer $fake -0.9 0.9
} -match glob -result {1 *three or more levels*}

test garbled-level "a level that is no number is refused" -body {
    run_transfer $fake -0.9 zero 0.9
} -match glob -result {1 *'zero' is not a number*}

test level-order "levels out of order are refused" -body {
    run_transfer $fake 0.9 0 -0.9
} -match glob -result {1 *ascending*}

test missing-netlist "a missing cell netlist is refused by name" -body {
    run_transfer $fake -0.9 0 0.9
} -match glob -result {1 {transfer: /nonexistent/cells.spice is missing*}}

set netlist [makeFile "* no cells\n" cells.spice [dict get $fake SIGNOFF_DIR]]
set no_cells [dict replace $fake SIGNOFF_NETLIST $netlist]

test missing-cell "a cell netlist without the ring amplifier is refused by name" -body {
    run_transfer $no_cells -0.9 0 0.9
} -match glob -result {1 {transfer: no * units in subcircuit ringamp of *cells.spice*}}

# the ring amplifier's C_AZ and CST are read when the decks are written, so this one has them
set netlist [makeFile ".subckt ringamp in out\nxcaz1 in gate sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcst1 first gate2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1\n.ends\n" ringamp_only.spice [dict get $fake SIGNOFF_DIR]]
set no_kit [dict replace $fake SIGNOFF_NETLIST $netlist]

test missing-kit "a missing kit header fails the block runs" -body {
    run_transfer $no_kit -0.9 0 0.9
} -match glob -result {1 {transfer: ngspice failed on *residue.sp*}}

removeDirectory transfer_run
cleanupTests
