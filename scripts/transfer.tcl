# whole-converter transfer at DC levels given in full-scale units, for signoff
# usage: tclsh scripts/transfer.tcl LEVEL LEVEL LEVEL ...

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]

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

# gain from this corner's own residue block run
if {[catch {decks::run_residue $work} gain]} {
    fail $gain
}
set coefficient [expr {round(1024.0 * 1024.0 / (77.0 * $gain))}]
puts "gain = [format %.4f $gain]"
puts "gain_coefficient = $coefficient"

# one whole-converter run a level, all at once, one thread each
set runs {}
set index 0
foreach level $levels {
    set folder [file join $work level_$index]
    file mkdir $folder
    set deck [decks::write_level $folder $level $coefficient]
    lappend runs [list $level $folder [decks::start $deck]]
    incr index
}
set failures {}
foreach run $runs {
    lassign $run level folder channel
    if {[catch {decks::finish $channel [file join $folder level.sp]} message]} {
        lappend failures "level $level: $message"
    }
}
if {[llength $failures] > 0} {
    fail [join $failures "\n"]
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
