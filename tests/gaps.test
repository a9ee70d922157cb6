package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts gaps.tcl]

# printed measures of one line: level at the start and crossings of both outputs
proc log_of {line n_level n_times p_level p_times} {
    set text ""
    foreach {name level times} [list g_$line $n_level $n_times g_${line}_b $p_level $p_times] {
        append text "x_${name}_0 = $level\n"
        for {set n 1} {$n <= $gaps::crossings} {incr n} {
            set time [expr {$n <= [llength $times] ? [lindex $times [expr {$n - 1}]] : -1}]
            append text "x_${name}_$n = $time\n"
        }
    }
    return $text
}

# line a conducts until 10 ns, line b from `make` on; the pmos output leads by 50 ps
proc two_lines {make} {
    set text [log_of a 1.8 {10e-9} 0.0 {9.95e-9}]
    append text [log_of b 0.0 [list [expr {$make + 50e-12}]] 1.8 [list $make]]
    set values [gaps::read_values $text]
    set intervals [gaps::line_intervals $values {a b} 1.8 0.0 30e-9]
    return [gaps::smallest {{plate a b}} $intervals 1e-9 29e-9]
}

test pairs-count "every pair of the macro is listed once" -body {
    set pairs [gaps::pairs]
    list [llength $pairs] [llength [lsort -unique $pairs]] [llength [gaps::lines $pairs]]
} -result {91 91 49}

test pairs-complement "no line is paired with itself" -body {
    llength [lmap pair [gaps::pairs] {expr {[lindex $pair 1] eq [lindex $pair 2] ? 1 : [continue]}}]
} -result 0

test thresholds "nmos gates at 10 % of vdd, pmos gates at 90 %" -body {
    list [format %.3f [gaps::threshold n 1.8]] [format %.3f [gaps::threshold p 1.8]]
} -result {0.180 1.620}

test measures-lines "one level and sixteen crossings for each node" -body {
    set text [gaps::measures {{g_smp1 n} {g_smp1_b p}} 1.8 2e-6]
    list [regexp -all {meas tran} $text] [regexp -all {=1\.6200 cross} $text] \
        [regexp {find v\(xadc\.g_smp1\) at=2\.000000000e-06} $text]
} -result {34 16 1}

test intervals-nmos "a nmos output conducts above its threshold" -body {
    gaps::intervals 0.0 {1e-9 3e-9 5e-9} 0.18 n 0.0 8e-9
} -result {{1e-9 3e-9} {5e-9 8e-9}}

test intervals-pmos "a pmos output conducts below its threshold" -body {
    gaps::intervals 0.0 {1e-9 3e-9} 1.62 p 0.0 8e-9
} -result {{0.0 1e-9} {3e-9 8e-9}}

test merge-overlap "a line conducts while either output does" -body {
    gaps::merge {{1.0 3.0} {6.0 7.0}} {{2.0 4.0}}
} -result {{1.0 4.0} {6.0 7.0}}

test gap-known "break at 10 ns, make at 10.5 ns" -body {
    lassign [two_lines 10.5e-9] best seen
    list [format %.1f [expr {[lindex $best 0] * 1e12}]] [lrange $best 1 2] [lindex $best 4] $seen
} -result {500.0 {plate a} b 1}

test gap-swapped "a make before the break gives a negative gap" -body {
    lassign [two_lines 9.5e-9] best
    format %.1f [expr {[lindex $best 0] * 1e12}]
} -result -500.0

test gap-pmos-lead "the leading pmos output sets the make" -body {
    lassign [two_lines 10.02e-9] best
    format %.1f [expr {[lindex $best 0] * 1e12}]
} -result 20.0

test gap-window "a make outside the window is not counted" -body {
    set text [log_of a 1.8 {10e-9} 0.0 {}]
    append text [log_of b 0.0 {29.5e-9} 1.8 {}]
    set intervals [gaps::line_intervals [gaps::read_values $text] {a b} 1.8 0.0 30e-9]
    gaps::smallest {{plate a b}} $intervals 1e-9 29e-9
} -returnCodes error -result "no make follows a break in the window"

test read-garbled "a garbled value fails" -body {
    gaps::read_values "x_g_a_0 = 1.8\nx_g_a_1 = 1.0e-08e\n"
} -returnCodes error -result "x_g_a_1 reads '1.0e-08e', not a number"

test read-nan "nan is not a number here" -body {
    gaps::read_values "x_g_a_1 = nan\n"
} -returnCodes error -match glob -result "*not a number"

test edges-missing-level "a level left at its preset value fails" -body {
    gaps::edges [gaps::read_values [log_of a -99 {} 0.0 {}]] g_a 0.0
} -returnCodes error -result "g_a has no level at the start of the window"

test edges-missing-line "a node absent from the log fails" -body {
    gaps::line_intervals [gaps::read_values [log_of a 0.0 {} 1.8 {}]] {a b} 1.8 0.0 1e-8
} -returnCodes error -result "g_b has no level at the start of the window"

test edges-too-many "crossings up to the last measured one fail" -body {
    set times {}
    for {set n 1} {$n <= $gaps::crossings} {incr n} {
        lappend times [expr {$n * 1e-9}]
    }
    gaps::edges [gaps::read_values [log_of a 0.0 $times 1.8 {}]] g_a 0.0
} -returnCodes error -match glob -result "g_a crosses * times or more*"

test edges-order "crossings out of order fail" -body {
    gaps::edges [gaps::read_values [log_of a 0.0 {2e-9 1e-9} 1.8 {}]] g_a 0.0
} -returnCodes error -match glob -result "g_a crossing 2 *does not follow*"

cleanupTests
