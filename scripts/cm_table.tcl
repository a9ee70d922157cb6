# writes the common-mode record of `make cm-drift` as a reStructuredText page
# usage: tclsh scripts/cm_table.tcl RUN_FOLDER > doc/cm_drift.rst

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]

if {$argc != 1} {
    puts stderr "usage: cm_table.tcl RUN_FOLDER"
    exit 1
}
set run [lindex $argv 0]
set corners {ss ff}
foreach corner $corners {
    if {[catch {
        set text [decks::read_text [file join $run $corner command.log]]
        for {set index 1} {$index <= 40} {incr index} {
            set value($corner,$index) [measure::log_value $text amplify_${index}_cm_v]
        }
        foreach name {cm_min_v cm_max_v cm_drift_mv} {
            set value($corner,$name) [measure::log_value $text $name]
        }
    } message]} {
        puts stderr "cm_table: $corner: $message"
        exit 1
    }
}

puts "Output common mode over 40 conversions"
puts "======================================"
puts ""
puts "This page is written by \`\`make cm-drift\`\` (scripts/cm_table.tcl) from the run in"
puts "$run, which simulated the whole converter on the schematic"
puts "netlists for 40 conversions at +0.9 FS at each corner. Each value is the amplifier output common"
puts "mode at the end of an amplify phase, in V. The drift compares the mean of the last ten phases"
puts "with the mean of phases 3 to 12."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Amplify phase"
foreach corner $corners {
    puts "     - $corner"
}
foreach index {1 2 3 4 8 12 16 20 24 28 32 36 40} {
    puts "   * - $index"
    foreach corner $corners {
        puts "     - [format %.4f $value($corner,$index)]"
    }
}
foreach {name label format} {cm_min_v "Lowest (V)" %.4f cm_max_v "Highest (V)" %.4f cm_drift_mv "Drift (mV)" %.2f} {
    puts "   * - $label"
    foreach corner $corners {
        puts "     - [format $format $value($corner,$name)]"
    }
}
