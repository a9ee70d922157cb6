# production G trim from a DC staircase capture
# usage: tclsh scripts/trim.tcl CAPTURE [-out FILE]

namespace eval trim {
    # 10-bit LSB of one stage-1 count
    variable count_lsb 32
    variable stage2_units 77
    variable min_steps 16
    variable min_transitions 8
    # standard errors of a fall between step means that noise can still explain
    variable fall_sigmas 4.0
}

# steps of a capture with one line "step d1 d2" a conversion, as {step d1_list d2_list}
proc trim::read_capture {path} {
    variable min_steps
    if {![file readable $path]} {
        error "capture $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # lines
    set steps {}
    set index ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} fields] || $fields != 3} {
            error "$path line $line_number: expected step d1 d2, got '$line'"
        }
        lassign $line step d1 d2
        foreach field [list $step $d1 $d2] {
            if {![string is integer -strict $field]} {
                error "$path line $line_number: '$field' is not an integer"
            }
        }
        if {$d1 < -16 || $d1 > 17 || $d2 < -32 || $d2 > 31} {
            error "$path line $line_number: d1 $d1 or d2 $d2 is out of range"
        }
        if {$index eq "" || $step == $index + 1} {
            if {$index ne ""} {
                lappend steps [list $index $d1_list $d2_list]
            }
            set index $step
            set d1_list {}
            set d2_list {}
        } elseif {$step != $index} {
            error "$path line $line_number: step $step follows step $index, steps must ascend one at a time"
        }
        lappend d1_list $d1
        lappend d2_list $d2
    }
    if {$index eq ""} {
        error "capture $path holds no conversion"
    }
    lappend steps [list $index $d1_list $d2_list]

    # conversions a step
    set per [llength [lindex $steps 0 1]]
    if {$per < 2} {
        error "capture $path holds one conversion a step, the noise check needs two or more"
    }
    set last [lindex $steps end]
    foreach entry [lrange $steps 0 end-1] {
        set held [llength [lindex $entry 1]]
        if {$held != $per} {
            error "capture $path: step [lindex $entry 0] holds $held conversions, step [lindex $steps 0 0] holds $per"
        }
    }
    set held [llength [lindex $last 1]]
    if {$held < $per} {
        error "capture $path is truncated: last step [lindex $last 0] holds $held of $per conversions"
    } elseif {$held > $per} {
        error "capture $path: step [lindex $last 0] holds $held conversions, step [lindex $steps 0 0] holds $per"
    }
    if {[llength $steps] < $min_steps} {
        error "capture $path is truncated: [llength $steps] steps, $min_steps or more needed"
    }
    return $steps
}

proc trim::mean {values} {
    expr {double([tcl::mathop::+ {*}$values]) / [llength $values]}
}

# stage-1 codes crossed over the staircase
proc trim::transitions {steps} {
    set total 0.0
    set previous ""
    foreach entry $steps {
        set level [mean [lindex $entry 1]]
        if {$previous ne ""} {
            set total [expr {$total + abs($level - $previous)}]
        }
        set previous $level
    }
    return [expr {int(round($total))}]
}

# Weight of one d2 code in 10-bit LSB. The step means obey 32 D1 + w2 D2 = c + s * step, so D2
# is regressed on the step index and D1, and the D1 coefficient is -32 / w2.
proc trim::fit {steps} {
    variable count_lsb
    set count [llength $steps]
    set positions {}
    set stage1 {}
    set stage2 {}
    set position 0
    foreach entry $steps {
        lappend positions $position
        lappend stage1 [mean [lindex $entry 1]]
        lappend stage2 [mean [lindex $entry 2]]
        incr position
    }

    # remove the input slope from both means
    set centre [mean $positions]
    set spread 0.0
    foreach position $positions {
        set spread [expr {$spread + ($position - $centre) ** 2}]
    }
    set residuals {}
    foreach series [list $stage1 $stage2] {
        set average [mean $series]
        set slope 0.0
        foreach position $positions value $series {
            set slope [expr {$slope + ($position - $centre) * ($value - $average)}]
        }
        set slope [expr {$slope / $spread}]
        set residual {}
        foreach position $positions value $series {
            lappend residual [expr {$value - $average - $slope * ($position - $centre)}]
        }
        lappend residuals $residual
    }
    lassign $residuals residual1 residual2

    # The D1 sawtooth left over carries the transitions. Its mean square is 1/16 at two steps a
    # stage-1 code and falls to zero at one step a code, where D1 follows the input slope alone.
    set product 0.0
    set square 0.0
    foreach first $residual1 second $residual2 {
        set product [expr {$product + $first * $second}]
        set square [expr {$square + $first * $first}]
    }
    if {$square / $count < 0.02} {
        error "the staircase is too coarse to tell the stage-1 transitions from the input slope"
    }
    set coefficient [expr {$product / $square}]
    if {$coefficient >= 0.0} {
        error "d2 does not fall where d1 rises, so no positive stage gain fits the capture"
    }
    return [expr {-$count_lsb / $coefficient}]
}

# adjacent steps whose mean output 32 d1 + w2 d2 falls by more than one d2 code and the noise
proc trim::falls {steps weight} {
    variable count_lsb
    variable fall_sigmas
    set levels {}
    foreach entry $steps {
        lassign $entry index d1_list d2_list
        set outputs {}
        foreach d1 $d1_list d2 $d2_list {
            lappend outputs [expr {$count_lsb * $d1 + $weight * $d2}]
        }
        set average [mean $outputs]
        set variance 0.0
        foreach output $outputs {
            set variance [expr {$variance + ($output - $average) ** 2}]
        }
        set variance [expr {$variance / ([llength $outputs] - 1)}]
        lappend levels [list $index $average [expr {$variance / [llength $outputs]}]]
    }

    set falls {}
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lassign $before first_index first_level first_variance
        lassign $after second_index second_level second_variance
        set drop [expr {$first_level - $second_level}]
        set limit [expr {$weight + $fall_sigmas * sqrt($first_variance + $second_variance)}]
        if {$drop > $limit} {
            lappend falls [list $first_index $second_index $drop]
        }
    }
    return $falls
}

# gain_coefficient, trim_gain, transitions and the d2 weight of a capture
proc trim::run {path} {
    variable min_transitions
    variable stage2_units
    set steps [read_capture $path]

    set crossed [transitions $steps]
    if {$crossed < $min_transitions} {
        error "capture $path is truncated: $crossed stage-1 transitions, $min_transitions or more needed"
    }
    set weight [fit $steps]

    # The fitted weight judges the falls, because the nominal one misjudges every transition by
    # 38 codes times the gain error.
    set falls [falls $steps $weight]
    if {[llength $falls] > 0} {
        set described {}
        foreach fall [lrange $falls 0 2] {
            lassign $fall first second drop
            lappend described "step $second lies [format %.2f $drop] LSB below step $first"
        }
        if {[llength $falls] > 3} {
            lappend described "and [expr {[llength $falls] - 3}] more"
        }
        error "staircase $path is not monotonic: [join $described {, }]"
    }

    set coefficient [expr {round(1024.0 * $weight)}]
    if {$coefficient < 1 || $coefficient > 4095} {
        error "gain_coefficient $coefficient does not fit its 12-bit register"
    }
    return [dict create gain_coefficient $coefficient \
        trim_gain [expr {1024.0 / ($stage2_units * $weight)}] \
        transitions $crossed weight $weight]
}

proc trim::main {arguments} {
    set usage "usage: tclsh scripts/trim.tcl CAPTURE \[-out FILE\]"
    set out ""
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "-out"} {
        set out [lindex $arguments 2]
    } elseif {[llength $arguments] != 1} {
        puts stderr $usage
        exit 2
    }
    if {[catch {run [lindex $arguments 0]} result]} {
        puts stderr "trim: $result"
        exit 1
    }

    if {$out ne ""} {
        if {[catch {
            set handle [open $out w]
            puts $handle [dict get $result gain_coefficient]
            close $handle
        } message]} {
            puts stderr "trim: $message"
            exit 1
        }
    }
    puts "gain_coefficient = [dict get $result gain_coefficient]"
    puts "trim_gain = [format %.3f [dict get $result trim_gain]]"
    puts "transitions = [dict get $result transitions]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
