package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {measure decks sweeps} {
    source [file join $root scripts $name.tcl]
}
set limits [file join $root tests cases limits_sample.toml]

proc write_log {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# a record folder of one corner with three seeds, written in a shuffled order
proc fake_runs {folder values} {
    set sample 0
    foreach value $values {
        incr sample
        write_log [file join $folder residue tt_sample_$sample run.log] "a = $value\nk1 = 1.03"
    }
}

test statistics-known "mean and sample sigma of four values" -body {
    lassign [sweeps::statistics {1 2 3 4}] count lowest highest mean sigma
    list $count $lowest $highest $mean [format %.6f $sigma]
} -result {4 1 4 2.5 1.290994}

test statistics-order "lowest and highest do not depend on the order" -body {
    list [lrange [sweeps::statistics {3.0 -1.5 2.0}] 1 2] [lrange [sweeps::statistics {2.0 -1.5 3.0}] 1 2]
} -result {{-1.5 3.0} {-1.5 3.0}}

test statistics-one "one value has no sigma" -body {
    sweeps::statistics {1.95}
} -returnCodes error -match glob -result "*two or more values*"

test limits-both "a row with both limits" -body {
    sweeps::row_limits $limits coefficient_a
} -result {min 1.9198 max 1.9782}

test limits-max "a row with a maximum only" -body {
    sweeps::row_limits $limits settling
} -result {max 2.0}

test limits-missing "an absent row fails" -body {
    sweeps::row_limits $limits stability
} -returnCodes error -match glob -result "*no row named stability*"

test limits-garbled "a limit that is not a number fails" -body {
    sweeps::row_limits $limits broken
} -returnCodes error -match glob -result "*not a number*"

test runs-order "samples come back in numeric order, 10 after 9" -body {
    set folder [makeDirectory runs_order]
    fake_runs $folder {1.90 1.91 1.92 1.93 1.94 1.95 1.96 1.97 1.98 1.99}
    set logs [dict get [sweeps::runs $folder residue] tt]
    lmap log $logs {dict get [sweeps::figures $log a] a}
} -result {1.90 1.91 1.92 1.93 1.94 1.95 1.96 1.97 1.98 1.99}

test runs-empty "a folder without runs fails" -body {
    sweeps::runs [makeDirectory runs_empty] residue
} -returnCodes error -match glob -result "*no runs of residue*"

test figures-missing "a log without the figure fails" -body {
    set folder [makeDirectory figures_missing]
    fake_runs $folder {1.95}
    sweeps::figures [file join $folder residue tt_sample_1 run.log] {a gain}
} -returnCodes error -match glob -result "*gain not found*"

test figures-garbled "a figure that is not a number fails" -body {
    set path [file join [makeDirectory figures_garbled] run.log]
    write_log $path "a = nan"
    sweeps::figures $path a
} -returnCodes error -match glob -result "*not a number*"

# the page writer on a record of two seeds a corner
proc fake_record {folder drop} {
    foreach corner {tt ss ff ff_1v71_m20c} {
        foreach sample {1 2} value {1.94 1.96} {
            set text ""
            foreach name {a k1 gain settle_error_mv settle_time_ns tail_pp_mv cm_tail_pp_mv} {
                if {$name ne $drop} {
                    append text "$name = $value\n"
                }
            }
            write_log [file join $folder $corner spec residue ${corner}_sample_$sample run.log] $text
        }
        write_log [file join $folder $corner.log] "row coefficient_a, met on the schematic: 1.96"
    }
}

test mismatch-page "the page gives the mean and the margins of a" -body {
    set folder [makeDirectory record_good]
    fake_record $folder {}
    set code [catch {exec tclsh [file join $root scripts mismatch_table.tcl] $folder 2} output]
    list $code [regexp {Corner ss, 2 seeds} $output] [regexp {mean of a lies 2\.1 sigma above its lower limit \(1\.9198\) and 2\.0 sigma below} $output]
} -result {0 1 1}

test mismatch-page-missing "a record without one figure fails" -body {
    set folder [makeDirectory record_missing]
    fake_record $folder tail_pp_mv
    catch {exec tclsh [file join $root scripts mismatch_table.tcl] $folder 2} output
    set output
} -match glob -result "*tail_pp_mv not found*"

test mismatch-page-short "a corner with fewer runs than seeds fails" -body {
    set folder [makeDirectory record_short]
    fake_record $folder {}
    catch {exec tclsh [file join $root scripts mismatch_table.tcl] $folder} output
    set output
} -match glob -result "*tt has 2 runs, 30 expected*"

cleanupTests
