# smallest break-before-make gap of the phase lines on the switch drivers of the whole converter
# usage: tclsh scripts/phases.tcl LEVEL

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir gaps.tcl]

proc fail {message} {
    puts stderr "phases: $message"
    exit 1
}

proc moment {time} {
    global period0 period tick
    set number [expr {int(floor(($time - $period0) / $period))}]
    set ticks [expr {($time - $period0 - $number * $period) / $tick}]
    return "tick [format %.2f $ticks] of period $number"
}

# arguments and environment
if {[catch {decks::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    fail $message
}
if {[llength $argv] != 1} {
    fail "give one input level in full-scale units"
}
set level [lindex $argv 0]
if {[catch {decks::check_level $level} message]} {
    fail $message
}
set vdd $::env(SIGNOFF_VDD)
set work $::env(SIGNOFF_DIR)

# Tick 0 of period 0 begins one clock after the first edge that sees reset released. The
# window holds the second and third conversions (periods 1 and 2), so that each C_RES1 set
# shares, feeds back and is reset once. Period 0 is left out because stage 2 has no result
# to share in it. Edges are taken from two ticks earlier, to find the breaks before tick 0.
set tick [expr {$decks::tick * 1e-9}]
set period [expr {32 * $tick}]
set period0 [expr {(ceil($decks::reset_ns / $decks::tick) + 1) * $tick}]
set from [expr {$period0 + $period - 2 * $tick}]
set window_start [expr {$period0 + $period - 0.25 * $tick}]
set window_end [expr {$period0 + 3 * $period - 0.25 * $tick}]
set stop [expr {$period0 + 3 * $period + 0.25 * $tick}]
set count [expr {($stop - $decks::reset_ns * 1e-9) / $period}]

set pairs [gaps::pairs]
set lines [gaps::lines $pairs]
set nodes [gaps::nodes $lines]

# whole-converter deck with the driver outputs saved
set folder [file join $work level]
file mkdir $folder
if {[catch {
    set deck [decks::write_level $folder $level 851 $count [gaps::measures $nodes $vdd $from]]
    set text [decks::read_text $deck]
    set saves {}
    foreach node $nodes {
        lappend saves v(xadc.[lindex $node 0])
    }
    set card ".save"
    for {set i 0} {$i < [llength $saves]} {incr i 6} {
        append card [expr {$i == 0 ? " " : "\n+ "}] [join [lrange $saves $i [expr {$i + 5}]] { }]
    }
    if {[llength [regexp -all -inline -line {^\.tran } $text]] != 1} {
        error "the level deck has no single .tran line"
    }
    regsub -line {^\.tran } $text "$card\n.tran " text
    decks::write $deck $text
    decks::run $deck
} message]} {
    fail $message
}

# gaps from the measured edges
if {[catch {
    set log [decks::read_text [file join $folder level.log]]
    set values [gaps::read_values $log]
    set intervals [gaps::line_intervals $values $lines $vdd $from $stop]
    set cpu [measure::log_value $log cpu_s]
} message]} {
    fail $message
}

# the sample must open at tick 0 of period 1, or the window is misplaced
set opened 0
foreach interval [dict get $intervals smp1] {
    set make [lindex $interval 0]
    if {$make >= $period0 + $period && $make < $period0 + $period + 0.25 * $tick} {
        set opened 1
    }
}
if {!$opened} {
    fail "smp1 does not rise at tick 0 of period 1; the window is misplaced"
}

if {[catch {gaps::smallest $pairs $intervals $window_start $window_end} result]} {
    fail $result
}
lassign $result best seen
lassign $best gap node break_line break make_line make
puts "smallest gap on the $node: $break_line breaks at [moment $break], $make_line makes at [moment $make]"
puts "pairs with a make after a break: $seen of [llength $pairs]"
puts "phase_gap_ps = [format %.1f [expr {$gap * 1e12}]]"
puts "cpu_s = [format %.1f $cpu]"
