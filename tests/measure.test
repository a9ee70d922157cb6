package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

proc words_of {codes} {
    set words {}
    set index 0
    foreach code $codes {
        lappend words [list $index 0 0 $code]
        incr index
    }
    return $words
}

test average-last-four "mean of the last four of six, in LSB" -body {
    measure::level_average [words_of {1600 1600 16 32 48 64}] 6 4
} -result 2.5

test average-short "too few conversions fail" -body {
    measure::level_average [words_of {16 32}] 6 4
} -returnCodes error -match glob -result "only 2 conversions*"

test monotonic-rising "a rising set has no bad step" -body {
    measure::nonmonotonic_steps {-900 -400 1 450 901}
} -result 0

test monotonic-flat "an equal pair counts" -body {
    measure::nonmonotonic_steps {-900 -400 -400 450 901}
} -result 1

test monotonic-falling "every step of a reversed set counts" -body {
    measure::nonmonotonic_steps {901 450 1 -400 -900}
} -result 4

test endpoint-known "middle level one LSB off the line" -body {
    measure::endpoint_error {-0.9 0 0.9} {-900.0 1.0 900.0}
} -result 1.0

test endpoint-worst-first "the larger miss wins when it comes first" -body {
    measure::endpoint_error {-0.9 -0.45 0 0.45 0.9} {-900.0 -447.0 0.5 450.0 900.0}
} -result 3.0

test endpoint-worst-last "the larger miss wins when it comes last" -body {
    measure::endpoint_error {-0.9 -0.45 0 0.45 0.9} {-900.0 -450.0 0.5 453.0 900.0}
} -result 3.0

test endpoint-uneven "line through uneven levels" -body {
    format %.4f [measure::endpoint_error {-0.9 -0.48125 0.025 0.41875 0.9} {-100.0 -53.4722 2.7778 46.5278 100.0}]
} -result 0.0000

test endpoint-gain "a factor of two on the inner levels shows" -body {
    measure::endpoint_error {-0.9 0 0.45 0.9} {-900.0 0.0 900.0 900.0}
} -result 450.0

test span-ideal "ideal end levels are 14746 codes apart" -body {
    format %.1f [measure::span_error {-0.9 0 0.9} {-460.8 0 460.8}]
} -result 0.0

test span-dead-residue "the D1 pattern alone misses the span" -body {
    expr {[measure::span_error {-0.9 0 0.9} {-448.0 0 448.0}] > 32}
} -result 1

test span-sign "a reversed transfer fails" -body {
    expr {[measure::span_error {-0.9 0 0.9} {460.8 0 -460.8}] > 14000}
} -result 1

test power-sign "power is a magnitude" -body {
    measure::source_power 1.8 -2e-5
} -result 3.6e-5

test conversions-read "a written file reads back" -body {
    llength [measure::read_conversions [file join $cases conversions_good.txt]]
} -result 6

test conversions-missing "a missing file fails" -body {
    measure::read_conversions [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*is missing"

test conversions-garbled "a garbled line fails" -body {
    measure::read_conversions [file join $cases conversions_garbled.txt]
} -returnCodes error -match glob -result "*line 3*"

test conversions-truncated "a line cut short fails" -body {
    measure::read_conversions [file join $cases conversions_truncated.txt]
} -returnCodes error -match glob -result "*expected index*"

test conversions-empty "an empty capture fails" -body {
    measure::read_conversions [file join $cases conversions_empty.txt]
} -returnCodes error -match glob -result "*no conversion"

test log-value "a printed figure reads back" -body {
    measure::log_value "x\ngain = 15.87\ny = 2\n" gain
} -result 15.87

test log-missing "a missing figure fails" -body {
    measure::log_value "gain = 15.87\n" k1
} -returnCodes error -match glob -result "k1 not found*"

test log-nan "a figure that is not a number fails" -body {
    measure::log_value "gain = nan\n" gain
} -returnCodes error -match glob -result "*not a number"

cleanupTests
