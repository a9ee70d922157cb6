package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plots.tcl]
source $script

# a command.log of the typical transfer bench under a run folder
proc transfer_run {name lines} {
    set run [makeDirectory $name]
    set folder [file join $run spec transfer_tt tt]
    file mkdir $folder
    makeFile [join $lines \n] command.log $folder
    return $run
}

# averages 10 + 512 x with known distances from the end-point line
set averages {
    "average_m0p9_lsb = -450.8"
    "average_m0p48125_lsb = -235.9"
    "average_0p025_lsb = 21.8"
    "average_0p41875_lsb = 224.65"
    "average_0p9_lsb = 470.8"
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

test endpoint-known "distances from the line through the outer levels" -body {
    rounded [plots::endpoint_errors $plots::levels {-450.8 -235.9 21.8 224.65 470.8}]
} -result {0.000 0.500 -1.000 0.250 0.000}

test endpoint-sign "an average above the line is positive, below negative" -body {
    rounded [plots::endpoint_errors {-1 0 1} {-100.0 3.0 100.0}]
} -result {0.000 3.000 0.000}

test endpoint-short "two levels have no inner level" -body {
    plots::endpoint_errors {-0.9 0.9} {-460.8 460.8}
} -returnCodes error -result "need three or more levels with one average each"

test transfer-log "a log with the five averages gives the five errors" -body {
    set run [transfer_run transfer_good $averages]
    set data [plots::transfer_data $run]
    list [rounded [dict get $data transistors]] [dict exists $data model]
} -cleanup {
    removeDirectory transfer_good
} -result {{0.000 0.500 -1.000 0.250 0.000} 0}

test transfer-model "model lines give the model's errors too" -body {
    set model [lmap line $averages {string cat model_ $line}]
    lset model 2 "model_average_0p025_lsb = 22.8"
    set run [transfer_run transfer_model [concat $averages $model]]
    rounded [dict get [plots::transfer_data $run] model]
} -cleanup {
    removeDirectory transfer_model
} -result {0.000 0.500 0.000 0.250 0.000}

test transfer-missing-level "a log with a level missing fails" -body {
    plots::transfer_data [transfer_run transfer_short [lreplace $averages 3 3]]
} -cleanup {
    removeDirectory transfer_short
} -returnCodes error -match glob -result "*command.log: average_0p41875_lsb is missing"

test transfer-model-missing-level "a model line missing fails" -body {
    set model [lmap line [lrange $averages 0 3] {string cat model_ $line}]
    plots::transfer_data [transfer_run transfer_model_short [concat $averages $model]]
} -cleanup {
    removeDirectory transfer_model_short
} -returnCodes error -match glob -result "*model_average_0p9_lsb is missing"

test transfer-garbled "an average that is no number fails" -body {
    set garbled [lreplace $averages 2 2 "average_0p025_lsb = nan"]
    plots::transfer_data [transfer_run transfer_garbled $garbled]
} -cleanup {
    removeDirectory transfer_garbled
} -returnCodes error -match glob -result "*average_0p025_lsb reads 'nan', not a number"

test transfer-no-log "a run folder without the transfer log fails" -body {
    plots::transfer_data [makeDirectory transfer_empty]
} -cleanup {
    removeDirectory transfer_empty
} -returnCodes error -match glob -result "*transfer_tt/tt/command.log is missing"

test transfer-no-folder "a missing run folder fails" -body {
    plots::transfer_data /nonexistent/rigshape
} -returnCodes error -result "run folder /nonexistent/rigshape is missing"

# model bench runs with their sndr_db lines
proc model_run {name runs} {
    set run [makeDirectory $name]
    foreach {folder line} $runs {
        file mkdir [file join $run spec model $folder]
        makeFile "gain = 15.9\n$line\n" command.log [file join $run spec model $folder]
    }
    return $run
}

test worst-run-last "the lowest SNDR wins when it sorts last" -body {
    set run [model_run model_last {ff_sample_1 "sndr_db = 71.20" tt_sample_2 "sndr_db = 66.05"}]
    set worst [plots::worst_run [plots::model_runs $run]]
    list [plots::run_label [lindex $worst 0]] [lindex $worst 1]
} -cleanup {
    removeDirectory model_last
} -result {{tt, sample 2} 66.05}

test worst-run-first "the lowest SNDR wins when it sorts first" -body {
    set run [model_run model_first {ff_sample_1 "sndr_db = 66.05" tt_sample_2 "sndr_db = 71.20"}]
    set worst [plots::worst_run [plots::model_runs $run]]
    list [plots::run_label [lindex $worst 0]] [lindex $worst 1]
} -cleanup {
    removeDirectory model_first
} -result {{ff, sample 1} 66.05}

test model-no-sndr "a model log without sndr_db fails" -body {
    set runs {ss_sample_1 "sndr_db = 70.1" ss_sample_2 "quiet_sndr_db = 80.0"}
    plots::model_runs [model_run model_unfinished $runs]
} -cleanup {
    removeDirectory model_unfinished
} -returnCodes error -match glob -result "*ss_sample_2/command.log: sndr_db not found*"

test model-no-bench "a run folder without the model bench fails" -body {
    plots::model_runs [makeDirectory model_none]
} -cleanup {
    removeDirectory model_none
} -returnCodes error -match glob -result "model bench folder *spec/model is missing"

test model-no-run "a model bench folder with no run fails" -body {
    set run [makeDirectory model_empty]
    file mkdir [file join $run spec model]
    plots::model_runs $run
} -cleanup {
    removeDirectory model_empty
} -returnCodes error -match glob -result "*holds no run"

# a sine of `amplitude` codes on bin 4 of a 64-point record
proc sine {amplitude} {
    set record {}
    for {set n 0} {$n < 64} {incr n} {
        lappend record [expr {$amplitude * sin(2 * acos(-1) * 4 * $n / 64.0)}]
    }
    return $record
}

proc peak {points} {
    set best [lindex $points 0]
    foreach point $points {
        if {[lindex $point 1] > [lindex $best 1]} {
            set best $point
        }
    }
    list [format %.1f [lindex $best 0]] [format %.2f [lindex $best 1]]
}

test spectrum-full-scale "a full-scale sine reads 0 dBFS at its frequency" -body {
    peak [plots::spectrum_points [sine 8192.0]]
} -result {62500.0 0.00}

test spectrum-half-scale "half the amplitude reads 6 dB lower" -body {
    peak [plots::spectrum_points [sine 4096.0]]
} -result {62500.0 -6.02}

test spectrum-bins "bins 1 to N/2, without dc" -body {
    set points [plots::spectrum_points [sine 8192.0]]
    list [llength $points] [lindex $points 0 0] [lindex $points end 0]
} -result {32 15625.0 500000.0}

test spectrum-empty-bin "an empty bin is drawn at the floor" -body {
    lindex [plots::spectrum_points [lrepeat 64 0]] 5 1
} -result -200.0

# residue bench runs with their settle_error_mv lines
proc residue_run {name runs} {
    set run [makeDirectory $name]
    foreach {corner line} $runs {
        file mkdir [file join $run spec residue $corner]
        makeFile "$line\n" run.log [file join $run spec residue $corner]
    }
    return $run
}

test settling-corner-last "the largest error wins when it sorts last" -body {
    set runs {ff "settle_error_mv = 0.38" tt "settle_error_mv = 0.46"}
    file tail [lindex [plots::settling_corner [residue_run residue_last $runs]] 0]
} -cleanup {
    removeDirectory residue_last
} -result tt

test settling-corner-first "the largest error wins when it sorts first" -body {
    set runs {ff "settle_error_mv = 0.46" tt "settle_error_mv = 0.38"}
    file tail [lindex [plots::settling_corner [residue_run residue_first $runs]] 0]
} -cleanup {
    removeDirectory residue_first
} -result ff

test settling-corner-no-figure "a residue log without settle_error_mv fails" -body {
    plots::settling_corner [residue_run residue_bad {ss "a = 1.94"}]
} -cleanup {
    removeDirectory residue_bad
} -returnCodes error -match glob -result "*ss/run.log: settle_error_mv not found*"

test settling-corner-no-folder "a missing residue run fails" -body {
    plots::settling_corner /nonexistent/residue
} -returnCodes error -result "residue bench folder /nonexistent/residue/spec/residue is missing"

set deck_folder [makeDirectory settling_deck]
makeFile "* cells\n" cells.spice $deck_folder
set bench_deck [join {
    "* run at tt, 1.8 V, 27 C"
    ".include cells.spice"
    "vsupply supply 0 1.8"
    ".control"
    "tran 2n 3.91u"
    "echo \"a = 1\""
    ".endc"
    ".end"
} \n]

test settling-deck "the control section is replaced and includes made absolute" -body {
    split [plots::settling_deck $bench_deck $deck_folder /tmp/settling.txt] \n
} -match glob -result [list "* run at tt, 1.8 V, 27 C" ".include \"*/settling_deck/cells.spice\"" \
    "vsupply supply 0 1.8" .control "save v(outp) v(outn)" "tran 2n 1.2e-6" \
    "let vd = v(outp) - v(outn)" "wrdata /tmp/settling.txt vd" .endc .end]

test settling-deck-no-control "a deck without a control section fails" -body {
    plots::settling_deck "* title\nr1 a 0 1k\n.end\n" $deck_folder /tmp/settling.txt
} -returnCodes error -result "the deck holds no single .control section"

test settling-deck-missing-include "a missing include fails" -body {
    plots::settling_deck [string map {cells.spice other.spice} $bench_deck] $deck_folder /tmp/settling.txt
} -returnCodes error -match glob -result "included file */other.spice is missing"

# a step to 0.6 V that settles by 1 mV steps, sampled every 10 ns from 0 to 100 ns
set samples ""
foreach {time value} {0 0.0 10e-9 0.5 20e-9 0.61 30e-9 0.599 40e-9 0.6 50e-9 0.6} {
    append samples " $time $value\n"
}
set waveform [makeFile $samples settling.txt $deck_folder]

test settling-points "time from the phase start, distance from the value at its end" -body {
    lmap point [plots::settling_points $waveform 10e-9 40e-9] {
        lassign $point time value error
        list [format %.1f $time] $value [format %.1f $error]
    }
} -result {{0.0 0.5 -100.0} {10.0 0.61 10.0} {20.0 0.599 -1.0} {30.0 0.6 0.0}}

test settling-points-short "a waveform that stops before the phase ends fails" -body {
    plots::settling_points $waveform 10e-9 60e-9
} -returnCodes error -match glob -result "*stops at 50e-9 s, before the amplify phase ends at 60e-9 s"

test settling-points-garbled "a garbled waveform line fails" -body {
    plots::settling_points [makeFile "0 0.0\n1e-9 oops\n" garbled.txt $deck_folder] 0 1e-9
} -returnCodes error -match glob -result "*garbled.txt line 2: expected time and value, got '1e-9 oops'"

test settling-points-empty "an empty waveform fails" -body {
    plots::settling_points [makeFile "" empty.txt $deck_folder] 0 1e-9
} -returnCodes error -match glob -result "*empty.txt holds no sample"

test extracted-stage "a cell list with the extracted residue stage passes" -body {
    set text "* The cells of bench residue\n* residue, extracted by Magic\n"
    plots::require_extracted [makeFile $text cells_extracted.spice $deck_folder]
} -result {}

test schematic-stage "a cell list with the schematic residue stage fails" -body {
    set text "* The cells of bench residue\n* residue\n.subckt residue\n"
    plots::require_extracted [makeFile $text cells_schematic.spice $deck_folder]
} -returnCodes error -match glob -result "*cells_schematic.spice does not hold the extracted residue stage"

removeDirectory settling_deck

# the script itself
test command-usage "too few arguments print the usage" -body {
    list [catch {exec tclsh $script 2>@1} output] $output
} -match glob -result {1 {usage: tclsh scripts/plots.tcl RIGSHAPE_RUN RESIDUE_RUN OUT_FOLDER*}}

test command-missing-run "a missing run folder fails before any plot" -body {
    list [catch {exec tclsh $script /nonexistent/rigshape /nonexistent/residue /tmp/plots 2>@1} output] $output
} -match glob -result {1 {plots: run folder /nonexistent/rigshape is missing*}}

test command-unknown-plot "an unknown plot name fails" -body {
    list [catch {exec tclsh $script /tmp /tmp /tmp/plots spectrum 2>@1} output] $output
} -match glob -result {1 {plots: unknown plot 'spectrum'*}}

cleanupTests
