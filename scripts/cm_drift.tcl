# output common mode at the end of every amplify phase over a long run, for signoff sim
# usage: tclsh scripts/cm_drift.tcl LEVEL CONVERSIONS

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]

proc fail {message} {
    puts stderr "cm_drift: $message"
    exit 1
}

if {[catch {decks::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    fail $message
}
if {$argc != 2} {
    fail "usage: cm_drift.tcl LEVEL CONVERSIONS"
}
lassign $argv level conversions
if {[catch {decks::check_level $level} message]} {
    fail $message
}
if {![string is integer -strict $conversions] || $conversions < 20} {
    fail "conversions '$conversions' is not a count of 20 or more"
}

# the nominal coefficient is enough here, the common mode does not depend on it
set measures "let output_cm = (v(xadc.outp) + v(xadc.outn)) / 2\n"
for {set index 1} {$index <= $conversions} {incr index} {
    append measures "meas tran cm_$index find output_cm when v(amp)=0.9 fall=$index\n"
}
set folder [file join $::env(SIGNOFF_DIR) long]
file mkdir $folder
set deck [decks::write_level $folder $level 851 [expr {$conversions + 1}] $measures]
if {[catch {decks::run $deck} message]} {
    fail $message
}

if {[catch {
    set log [decks::read_text [file join $folder level.log]]
    set values {}
    for {set index 1} {$index <= $conversions} {incr index} {
        lappend values [measure::log_value $log cm_$index]
    }
} message]} {
    fail $message
}

# drift: the last ten phases against the first ten after the pipeline fills
set first [lrange $values 2 11]
set last [lrange $values end-9 end]
set mean_first [expr {[tcl::mathop::+ {*}$first] / [llength $first]}]
set mean_last [expr {[tcl::mathop::+ {*}$last] / [llength $last]}]
set index 1
foreach value $values {
    puts "amplify_${index}_cm_v = [format %.5f $value]"
    incr index
}
puts "cm_min_v = [format %.5f [tcl::mathfunc::min {*}$values]]"
puts "cm_max_v = [format %.5f [tcl::mathfunc::max {*}$values]]"
puts "cm_drift_mv = [format %.3f [expr {abs($mean_last - $mean_first) * 1000}]]"
