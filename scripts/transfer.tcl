# whole-converter transfer at DC levels given in full-scale units, for signoff
# usage: tclsh scripts/transfer.tcl LEVEL LEVEL LEVEL ...

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir blocks.tcl]
source [file join $script_dir modelrun.tcl]
source [file join $script_dir trim.tcl]

proc fail {message} {
    puts stderr "transfer: $message"
    exit 1
}

# arguments and environment
if {[catch {decks::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    fail $message
}
set levels $argv
if {[llength $levels] < 3} {
    fail "give three or more levels in full-scale units"
}
foreach level $levels {
    if {[catch {decks::check_level $level} message]} {
        fail $message
    }
}
if {[lsort -real $levels] ne $levels} {
    fail "levels must be given in ascending order"
}
set work $::env(SIGNOFF_DIR)

# conversions per level, of which the last ones are averaged
set take 6
set keep 4

# the model of this corner and seed from its block runs, and the trim on its staircase
if {[catch {modelrun::require_binary} message]} {
    fail $message
}
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed [expr {$::env(SIGNOFF_SEED) + 1}]
}
if {[catch {blocks::run $work} decks]} {
    fail $decks
}
set model_folder [file join $work model]
file mkdir $model_folder
if {[catch {
    set logs [lmap deck $decks {decks::read_text [file rootname $deck].log}]
    set figures [modelrun::figures {*}$logs]
    set trimmed [trim::run [modelrun::staircase $model_folder $figures $seed]]
} message]} {
    fail "model and trim: $message"
}
set coefficient [dict get $trimmed gain_coefficient]
puts "gain = [format %.4f [dict get $figures gain]]"
puts "gain_coefficient = $coefficient"
puts "trim_gain = [format %.4f [dict get $trimmed trim_gain]]"

# one whole-converter run a level
set runs {}
set index 0
foreach level $levels {
    set folder [file join $work level_$index]
    file mkdir $folder
    lappend runs [list $level $folder [decks::write_level $folder $level $coefficient {} [decks::residue_measures]]]
    incr index
}
if {[catch {decks::run_each [lmap run $runs {lindex $run 2}]} message]} {
    fail $message
}

# figures of each level
set averages {}
set power_sum 0.0
set cpu_worst 0.0
set end_codes {}
foreach run $runs {
    lassign $run level folder
    if {[catch {
        set words [measure::read_conversions [file join $folder conversions.txt]]
        set average [measure::level_average $words $take $keep]
        set log [decks::read_text [file join $folder level.log]]
        set power [decks::power $log]
        set cpu [measure::log_value $log cpu_s]
    } message]} {
        fail "level $level in $folder: $message"
    }
    lappend averages $average
    set power_sum [expr {$power_sum + $power}]
    set cpu_worst [expr {max($cpu_worst, $cpu)}]
    if {$level == [lindex $levels 0] || $level == [lindex $levels end]} {
        lappend end_codes {*}[measure::stage2_codes $words $take]
    }
    puts "average_[string map {- m . p} $level]_lsb = [format %.3f $average]"
}

set error [measure::endpoint_error $levels $averages]
puts "nonmonotonic_steps = [measure::nonmonotonic_steps $averages]"
puts "inl_lsb = [format %.3f $error]"
puts "mid_error_lsb = [format %.3f $error]"
puts "end_span_codes = [format %.1f [expr {([lindex $averages end] - [lindex $averages 0]) * 16}]]"
puts "span_error_codes = [format %.1f [measure::span_error $levels $averages]]"
puts "stage2_code_min = [tcl::mathfunc::min {*}$end_codes]"
puts "stage2_code_max = [tcl::mathfunc::max {*}$end_codes]"
puts "power_uw = [format %.2f [expr {$power_sum / [llength $runs] * 1e6}]]"
puts "cpu_s = [format %.1f $cpu_worst]"

# the model, noise off, at each level: the mean of 256 conversions after the first eight, and the
# replay of the transistor decisions and fed-back errors against the residue-stage output of the
# same conversions
set quiet [dict merge [modelrun::quiet $figures] [list seed $seed]]
set params [file join $model_folder quiet.params]
set model_error 0.0
set residue_difference 0.0
if {[catch {
    modelrun::write_params $params $quiet
    foreach run $runs average $averages {
        lassign $run level folder
        set volts [expr {0.8 * $level}]
        set record [file join $folder model_level.txt]
        modelrun::run $params $record [list mode dc level $volts skip 8 count 256 gain_coefficient $coefficient]
        set model_average [modelrun::mean_lsb $record]
        set model_error [expr {max($model_error, abs($model_average - $average))}]
        puts "model_average_[string map {- m . p} $level]_lsb = [format %.3f $model_average]"

        set log [decks::read_text [file join $folder level.log]]
        set replay [file join $folder replay.txt]
        modelrun::write_replay [file join $folder decisions.txt] $log $replay
        set replayed [file join $folder model_replay.txt]
        set residues [file join $folder model_residue.txt]
        modelrun::run $params $replayed [list mode dc level $volts skip 2 count 6 \
            replay $replay gain_coefficient $coefficient] $residues
        set residue_difference [expr {max($residue_difference,
            [modelrun::residue_difference $residues $log 2 7])}]
    }
} message]} {
    fail "model levels: $message"
}
# a four-conversion average keeps up to (1 + 0.949 + 0.051 + 0.051 + 0.949 + 1)/4 of half a stage-2
# step of shaped stage-2 error, which the model's long mean does not carry
puts "model_error_lsb = [format %.3f $model_error]"
puts "model_error_bound_lsb = [format %.3f [expr {4.0 / 4.0 * $coefficient / 1024.0 / 2.0}]]"
puts "residue_difference_mv = [format %.2f [expr {$residue_difference * 1000.0}]]"
