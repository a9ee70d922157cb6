# transfer measurements, shared by the transfer benches and their tests

namespace eval measure {
    # one data_out code is 1/16 of a 10-bit LSB
    variable codes_per_lsb 16
    # data_out codes for one unit of full scale (0.8 V differential)
    variable codes_per_fs 8192.0
}

# words of a conversions file, one line "index d1 d2 data_out" each
proc measure::read_conversions {path} {
    if {![file readable $path]} {
        error "conversions file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set words {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            error "$path line $line_number: expected index d1 d2 data_out, got '$line'"
        }
        foreach field $line {
            if {![string is integer -strict $field]} {
                error "$path line $line_number: '$field' is not an integer"
            }
        }
        lappend words $line
    }
    if {[llength $words] == 0} {
        error "conversions file $path holds no conversion"
    }
    return $words
}

# mean data_out of the last `keep` of the first `take` words, in 10-bit LSB
proc measure::level_average {words take keep} {
    variable codes_per_lsb
    if {$keep < 1 || $keep > $take} {
        error "cannot average the last $keep of $take conversions"
    }
    if {[llength $words] < $take} {
        error "only [llength $words] conversions, $take needed"
    }
    set sum 0.0
    foreach word [lrange $words [expr {$take - $keep}] [expr {$take - 1}]] {
        set sum [expr {$sum + [lindex $word 3]}]
    }
    return [expr {$sum / $keep / $codes_per_lsb}]
}

# stage-2 codes (0..63) seen in the first `take` words
proc measure::stage2_codes {words take} {
    set codes {}
    foreach word [lrange $words 0 [expr {$take - 1}]] {
        lappend codes [expr {[lindex $word 2] + 32}]
    }
    return $codes
}

# count of steps that do not rise, levels in ascending input order
proc measure::nonmonotonic_steps {averages} {
    set count 0
    for {set i 1} {$i < [llength $averages]} {incr i} {
        if {[lindex $averages $i] <= [lindex $averages [expr {$i - 1}]]} {
            incr count
        }
    }
    return $count
}

# largest distance of the inner averages from the line through the outer two
proc measure::endpoint_error {levels averages} {
    set count [llength $levels]
    if {$count < 3 || $count != [llength $averages]} {
        error "need three or more levels with one average each"
    }
    set x0 [lindex $levels 0]
    set x1 [lindex $levels end]
    if {$x1 <= $x0} {
        error "levels must ascend"
    }
    set y0 [lindex $averages 0]
    set y1 [lindex $averages end]
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set worst 0.0
    for {set i 1} {$i < $count - 1} {incr i} {
        set line [expr {$y0 + $slope * ([lindex $levels $i] - $x0)}]
        set distance [expr {abs([lindex $averages $i] - $line)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# distance of the end-point span from the ideal one, in data_out codes
proc measure::span_error {levels averages} {
    variable codes_per_fs
    variable codes_per_lsb
    set measured [expr {([lindex $averages end] - [lindex $averages 0]) * $codes_per_lsb}]
    set ideal [expr {([lindex $levels end] - [lindex $levels 0]) * $codes_per_fs}]
    return [expr {abs($measured - $ideal)}]
}

# mean power drawn from a supply or reference: volts times mean current out of it
proc measure::source_power {volts mean_current} {
    return [expr {abs($volts * $mean_current)}]
}

# value of "name = number" in a log; a missing or unreadable value is an error
proc measure::log_value {text name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)"
    if {![regexp $pattern $text -> value]} {
        error "$name not found in the simulation log"
    }
    # tcl reads nan and inf as doubles, so match the digits
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name reads '$value', not a number"
    }
    return $value
}
