# writes the 30-seed record of `make mismatch` as a reStructuredText page
# usage: tclsh scripts/mismatch_table.tcl RECORD_FOLDER ?SEEDS? > doc/mismatch.rst
# SEEDS is the number of runs that each corner must hold, 30 unless given

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir sweeps.tcl]

proc fail {message} {
    puts stderr "mismatch_table: $message"
    exit 1
}

if {$argc < 1 || $argc > 2} {
    fail "usage: mismatch_table.tcl RECORD_FOLDER ?SEEDS?"
}
set seeds [expr {$argc == 2 ? [lindex $argv 1] : 30}]
if {![string is integer -strict $seeds] || $seeds < 2} {
    fail "seed count '$seeds' is not an integer of 2 or more"
}
set record [lindex $argv 0]
set corners {tt ss ff ff_1v71_m20c}
set figures {a k1 gain settle_error_mv settle_time_ns tail_pp_mv cm_tail_pp_mv}
set root [file dirname $script_dir]

if {[catch {
    set limits [sweeps::row_limits [file join $root signoff rigshape.limits.toml] coefficient_a]
    foreach corner $corners {
        set runs [sweeps::runs [file join $record $corner spec] residue]
        if {![dict exists $runs $corner]} {
            error "no $corner runs in [file join $record $corner]"
        }
        set logs [dict get $runs $corner]
        set samples($corner) [llength $logs]
        if {$samples($corner) != $seeds} {
            error "$corner has $samples($corner) runs, $seeds expected"
        }
        foreach name $figures {
            set values($corner,$name) {}
        }
        foreach log $logs {
            set found [sweeps::figures $log $figures]
            foreach name $figures {
                lappend values($corner,$name) [dict get $found $name]
            }
        }
        foreach name $figures {
            set stats($corner,$name) [sweeps::statistics $values($corner,$name)]
        }
        set verdicts($corner) [decks::read_text [file join $record $corner.log]]
    }
} message]} {
    fail $message
}

puts "Residue stage over 30 mismatch seeds"
puts "===================================="
puts ""
puts "This page is written by \`\`make mismatch\`\` (scripts/mismatch_table.tcl) from the runs in"
puts "$record, made by \`\`signoff sim signoff/rigshape.toml residue --corner CORNER --samples 30\`\`"
puts "at tt, ss and ff and at ff_1v71_m20c, which is ff with the supply at 1.71 V and -20 C. Each run is"
puts "the residue bench with its own fixed mismatch seed. Sigma is the sample standard deviation. The"
puts "residue stage in every run is the extracted netlist of the drawn stage; the cells around it in the"
puts "bench are schematic, which is why signoff's row lines below say \"on the schematic\"."
puts ""
foreach corner $corners {
    set title "Corner $corner, $samples($corner) seeds"
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Figure"
    puts "     - Lowest"
    puts "     - Highest"
    puts "     - Mean"
    puts "     - Sigma"
    foreach name $figures {
        lassign $stats($corner,$name) count lowest highest mean sigma
        puts "   * - $name"
        foreach value [list $lowest $highest $mean $sigma] {
            puts "     - [format %.5g $value]"
        }
    }
    puts ""
    lassign $stats($corner,a) count lowest highest mean sigma
    set below [expr {($mean - [dict get $limits min]) / $sigma}]
    set above [expr {([dict get $limits max] - $mean) / $sigma}]
    puts "The mean of a lies [format %.1f $below] sigma above its lower limit\
          ([dict get $limits min]) and [format %.1f $above] sigma below its upper limit\
          ([dict get $limits max])."
    puts ""
    puts "signoff's verdicts on the rows of the residue bench at $corner:"
    puts ""
    puts "::"
    puts ""
    foreach line [split $verdicts($corner) \n] {
        if {[string match "row *" $line]} {
            puts "   $line"
        }
    }
    puts ""
}
