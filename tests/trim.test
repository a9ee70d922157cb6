package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts trim.tcl]
source [file join $cases make_staircase.tcl]

# exit status and output of the script
proc run_trim {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root scripts trim.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    return [list $status $output]
}

# a capture of the ideal converter written into the test folder
proc staircase_file {name gain seed {swap ""} {keep ""}} {
    set path [makeFile "" $name]
    staircase::write $path $gain $seed $swap $keep
    return $path
}

# known gains

test gain-16p3 "G = 16.3 gives 835 within one code" -body {
    set result [trim::run [file join $cases staircase_g16p3.txt]]
    list [expr {abs([dict get $result gain_coefficient] - 835) <= 1}] \
        [expr {abs([dict get $result trim_gain] - 16.3) < 0.02}] [dict get $result transitions]
} -result {1 1 30}

test gain-15p6 "G = 15.6 gives 873 within one code" -body {
    set result [trim::run [staircase_file g15p6.txt 15.6 2]]
    list [expr {abs([dict get $result gain_coefficient] - 873) <= 1}] \
        [expr {abs([dict get $result trim_gain] - 15.6) < 0.02}]
} -result {1 1}

test command-line "the script prints its figures and writes the coefficient" -body {
    set out [makeFile "" coefficient.txt]
    lassign [run_trim [file join $cases staircase_g16p3.txt] -out $out] code output
    set handle [open $out r]
    set written [string trim [read $handle]]
    close $handle
    list $code [regexp {^gain_coefficient = (\d+)\ntrim_gain = [0-9.]+\ntransitions = 30$} $output -> printed] \
        [expr {$written == $printed}]
} -result {0 1 1}

# broken captures

test swapped-steps "two swapped steps fail by name" -body {
    trim::run [file join $cases staircase_swapped.txt]
} -returnCodes error -match glob -result "*not monotonic: step 121 lies * LSB below step 120"

test swapped-command "the script exits non-zero on swapped steps" -body {
    lindex [run_trim [file join $cases staircase_swapped.txt]] 0
} -result 1

test reversed "a falling staircase fails" -body {
    set lines [staircase::lines 16.3 3]
    set count [llength $lines]
    set reversed {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $lines [expr {$count - 1 - $index}]] step d1 d2
        lappend reversed "[expr {$index / $staircase::conversions}] $d1 $d2"
    }
    trim::run [makeFile [join $reversed \n] reversed.txt]
} -returnCodes error -match glob -result "*not monotonic: step 1 lies * LSB below step 0, *and 19? more"

test truncated-step "a capture cut inside its last step fails" -body {
    trim::run [file join $cases staircase_truncated.txt]
} -returnCodes error -match glob -result "*is truncated: last step 93 holds 48 of 64 conversions"

test truncated-command "the script exits non-zero on a truncated capture" -body {
    lindex [run_trim [file join $cases staircase_truncated.txt]] 0
} -result 1

test few-transitions "a capture that ends after a few codes fails" -body {
    trim::run [staircase_file short.txt 16.3 1 "" [expr {30 * 64}]]
} -returnCodes error -match glob -result "*is truncated: 4 stage-1 transitions, 8 or more needed"

test few-steps "a capture of a few steps fails" -body {
    trim::run [staircase_file shorter.txt 16.3 1 "" [expr {10 * 64}]]
} -returnCodes error -match glob -result "*is truncated: 10 steps, 16 or more needed"

test missing "a missing capture fails" -body {
    trim::run [file join $cases no_such_capture.txt]
} -returnCodes error -match glob -result "*is missing"

test missing-command "the script exits non-zero on a missing capture" -body {
    run_trim [file join $cases no_such_capture.txt]
} -match glob -result "1 {trim: capture * is missing*}"

test garbled "a garbled line fails with its number" -body {
    trim::run [makeFile "# step d1 d2\n0 -15 3\n0 -15 x4\n" garbled.txt]
} -returnCodes error -match glob -result "*line 3: 'x4' is not an integer"

test short-line "a line with two fields fails" -body {
    trim::run [makeFile "0 -15 3\n0 -15\n" short_line.txt]
} -returnCodes error -match glob -result "*line 2: expected step d1 d2*"

test out-of-order "a step index that jumps fails" -body {
    trim::run [makeFile "0 -15 3\n0 -15 4\n2 -15 6\n" jump.txt]
} -returnCodes error -match glob -result "*step 2 follows step 0*"

test uneven-steps "a middle step with fewer conversions fails" -body {
    trim::run [makeFile "0 -15 3\n0 -15 4\n0 -15 3\n1 -15 6\n1 -15 7\n2 -15 9\n2 -15 8\n2 -15 9\n" uneven.txt]
} -returnCodes error -match glob -result "*step 1 holds 2 conversions, step 0 holds 3"

test coarse "one step a stage-1 code fails" -body {
    set saved [list $staircase::steps $staircase::conversions]
    set staircase::steps 31
    set staircase::conversions 8
    set path [staircase_file coarse.txt 16.3 1]
    lassign $saved staircase::steps staircase::conversions
    trim::run $path
} -returnCodes error -match glob -result "*too coarse*"

test usage "the script without a capture shows its usage" -body {
    run_trim
} -match glob -result "2 {usage: *}"

cleanupTests
