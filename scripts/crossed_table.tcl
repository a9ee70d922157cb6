# writes the crossed-corner record of `make crossed` as a reStructuredText page
# usage: tclsh scripts/crossed_table.tcl RECORD_FOLDER > doc/crossed_corners.rst

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir sweeps.tcl]

proc fail {message} {
    puts stderr "crossed_table: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: crossed_table.tcl RECORD_FOLDER"
}
set record [lindex $argv 0]
set benches {
    residue {settle_error_mv tail_pp_mv cm_tail_pp_mv a k1 gain cm_carry settle_time_ns window_step_ps}
    startup {settle_error_mv window_step_ps}
    comparator {failures offset1_mv offset2_mv decision1_ns decision2_ns}
    cdac {failures cdac2_parasitic_pct}
}

if {[catch {
    set corners {}
    dict for {bench names} $benches {
        set runs [sweeps::runs [file join $record $bench spec] $bench]
        dict for {corner logs} $runs {
            if {[llength $logs] != 1} {
                error "$bench at $corner has [llength $logs] runs, one expected"
            }
            set value($bench,$corner) [sweeps::figures [lindex $logs 0] $names]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        set verdicts($bench) [decks::read_text [file join $record $bench.log]]
    }
    dict for {bench names} $benches {
        foreach corner $corners {
            if {![info exists value($bench,$corner)]} {
                error "$bench has no run at $corner"
            }
        }
    }
} message]} {
    fail $message
}

puts "Crossed corners"
puts "==============="
puts ""
puts "This page is written by \`\`make crossed\`\` (scripts/crossed_table.tcl) from the runs in"
puts "$record, made by \`\`signoff sim sweeps/crossed.toml BENCH\`\` for the residue, startup,"
puts "comparator and cdac benches. Each bench ran once at each corner of sweeps/crossed.toml, without"
puts "mismatch. Corner names give the process, supply and temperature, and lowrc or highrc a"
puts "resistor and capacitor corner against the transistors. Wherever a bench holds the residue stage,"
puts "it is the extracted netlist of the drawn stage; the other cells are schematic, which is why"
puts "signoff's row lines below say \"on the schematic\"."
puts ""
dict for {bench names} $benches {
    set title "Bench $bench"
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Corner"
    foreach name $names {
        puts "     - $name"
    }
    foreach corner [lsort $corners] {
        puts "   * - $corner"
        foreach name $names {
            puts "     - [format %.5g [dict get $value($bench,$corner) $name]]"
        }
    }
    puts ""
    puts "signoff's verdicts on the rows of this bench:"
    puts ""
    puts "::"
    puts ""
    foreach line [split $verdicts($bench) \n] {
        if {[string match "row *" $line]} {
            puts "   $line"
        }
    }
    puts ""
}
