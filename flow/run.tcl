# usage: tclsh flow/run.tcl
# works in $SIGNOFF_DIR under signoff, else in build/flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trimright [read_text $log]] "\n"]
        fail "[lindex $args 0] failed, see $log\n[join [lrange $lines end-19 end] "\n"]"
    }
}

# environment and folders
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

# yosys-abc hangs when TERM is unset and the temporary folder has a long path
set ::env(TMPDIR) /tmp
set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# settings as the flow reads them
set names {CORNERS SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR}
if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1} text]} {
    fail "the flow cannot read $config\n$text"
}
set settings {}
foreach line [split $text "\n"] {
    if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name $names {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "$config gives no $name"
    }
}
if {[dict get $settings CORNERS] ne "slow fast"} {
    fail "$config must give CORNERS = slow fast"
}
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set extraction [dict create \
    slow [file join $rules rules.openrcx.sky130A.max.calibre] \
    fast [file join $rules rules.openrcx.sky130A.min.calibre]]
foreach file [concat [dict get $settings SLOW_LIB_FILES] [dict get $settings FAST_LIB_FILES] \
        [dict values $extraction]] {
    if {![file exists $file]} {
        fail "$file does not exist"
    }
}

# synthesis to the final layout
run [file join $work flow.log] {*}$make finish
set odb [file join [dict get $settings RESULTS_DIR] 6_final.odb]
if {![file exists $odb]} {
    fail "the flow ended without $odb"
}

# layout checks
set checks {
    read_db $odb
    set block [ord::get_db_block]

    # logic cells, without taps, fill, decaps and antenna diodes
    set count 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} {
            continue
        }
        foreach term [$master getMTerms] {
            if {[$term getSigType] ni {POWER GROUND}} {
                incr count
                break
            }
        }
    }
    puts "figure cells $count"
    set core [$block getCoreArea]
    set units [$block getDbUnitsPerMicron]
    puts "figure area_um2 [expr {double([$core dx]) * [$core dy] / $units / $units}]"

    set count 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr count
        }
    }
    puts "figure unrouted_nets $count"

    puts "figure antenna_violations [check_antennas -report_file $report.antenna]"

    drt::check_drc -output_file $report.drc
    set channel [open $report.drc]
    puts "figure drc_violations [regexp -all -line {^\s*violation type:} [read $channel]]"
    close $channel
}

# timing of one corner
set timing {
    foreach file $liberty {
        read_liberty $file
    }
    read_db $odb
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $report.spef
    read_spef $report.spef
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    report_checks -path_delay max -group_path_count 5 > $report.setup
    report_checks -path_delay min -group_path_count 5 > $report.hold
    puts "figure setup_slack [worst_slack -max]"
    puts "figure hold_slack [worst_slack -min]"
}

# runs one openroad session, which prints each figure as "figure NAME VALUE"
proc session {name body values} {
    global work
    set script [file join $work $name.tcl]
    set channel [open $script w]
    dict for {variable value} [dict merge $values [list report [file join $work $name]]] {
        puts $channel [list set $variable $value]
    }
    puts $channel $body
    close $channel

    set log [file join $work $name.log]
    run $log openroad -exit -no_init -threads 1 $script
    set figures {}
    foreach line [split [read_text $log] "\n"] {
        if {[regexp {^figure (\w+) (\S+)$} $line -> figure value]} {
            # an unconstrained design reports a slack of 1e30
            if {![string is double -strict $value] || abs($value) > 1e6} {
                fail "$figure = $value in $log is not a measured number"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}

set figures [session checks $checks [list odb $odb]]

# one corner loaded at a time, slow with the largest parasitics and fast with the smallest
foreach corner {slow fast} {
    set values [list odb $odb sdc $sdc \
        liberty [dict get $settings [string toupper $corner]_LIB_FILES] \
        rules [dict get $extraction $corner]]
    dict for {figure value} [session $corner $timing $values] {
        dict set figures ${figure}_${corner}_ns $value
    }
}

# figures
set names {drc_violations unrouted_nets antenna_violations setup_slack_slow_ns hold_slack_slow_ns
    setup_slack_fast_ns hold_slack_fast_ns cells area_um2}
foreach name $names {
    if {![dict exists $figures $name]} {
        fail "no figure $name, see the logs in $work"
    }
}
puts "violations = [expr {[dict get $figures drc_violations] + [dict get $figures unrouted_nets]
    + [dict get $figures antenna_violations]}]"
foreach name $names {
    set value [dict get $figures $name]
    if {[string match *_ns $name]} {
        set value [format %.3f $value]
    } elseif {$name eq "area_um2"} {
        set value [format %.1f $value]
    }
    puts "$name = $value"
}
