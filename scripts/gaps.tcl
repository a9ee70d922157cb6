# break-before-make gaps of the phase lines, from the switch drivers of the macro

namespace eval gaps {
    # crossings measured for each driver output; the last must not be found
    variable crossings 16
    # a switch conducts while its gate drive exceeds this share of vdd
    variable share 0.1
}

proc gaps::all_pairs {node lines} {
    set pairs {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
            lappend pairs [list $node [lindex $lines $i] [lindex $lines $j]]
        }
    }
    return $pairs
}

# Phase lines whose switches join one node to two different sources. The complementary
# outputs of one line are not a pair (amp and amp_b on the C_F output plate, the amplifier
# outputs and the common-mode sense capacitors, smp2 and smp2_b on the fixed CDAC2 units),
# and fb1a or fb1b with amp join their capacitors to the summing nodes together by design.
proc gaps::pairs {} {
    set pairs {}
    foreach stage {1 2} {
        foreach bit {0 1 2 3 4 5} {
            lappend pairs {*}[gaps::all_pairs "cdac$stage bit $bit bottom plates" \
                [list smp$stage up${stage}_$bit dn${stage}_$bit cm${stage}_$bit]]
        }
    }
    foreach {a b} {tsmp1 fb1a tsmp1 fb1b tsmp1 amp fb1a fb1b} {
        lappend pairs [list {summing nodes} $a $b]
    }
    lappend pairs {*}[gaps::all_pairs {cdac2 top plates} {tsmp2 cs2 cs1a cs1b}]
    lappend pairs {*}[gaps::all_pairs {c_res2 plates} {cs2 amp rst2}]
    lappend pairs {*}[gaps::all_pairs {c_res1 set a plates} {cs1a fb1a rst1a}]
    lappend pairs {*}[gaps::all_pairs {c_res1 set b plates} {cs1b fb1b rst1b}]
    return $pairs
}

proc gaps::lines {pairs} {
    set lines {}
    foreach pair $pairs {
        foreach line [lrange $pair 1 2] {
            if {$line ni $lines} {
                lappend lines $line
            }
        }
    }
    return $lines
}

# each line leaves its driver as g_LINE for nmos gates and g_LINE_b for pmos gates
proc gaps::nodes {lines} {
    set nodes {}
    foreach line $lines {
        lappend nodes [list g_$line n] [list g_${line}_b p]
    }
    return $nodes
}

proc gaps::threshold {sense vdd} {
    variable share
    if {$sense eq "n"} {
        return [expr {$share * $vdd}]
    }
    return [expr {(1.0 - $share) * $vdd}]
}

# Control lines for the level deck that measure every node's level at `from` (s) and its
# crossings after it. A failed meas keeps the value set before it, -99 for a level and -1
# for a crossing, and is read as missing.
proc gaps::measures {nodes vdd from} {
    variable crossings
    set text "set numdgt=12\n"
    set from [format %.9e $from]
    foreach node $nodes {
        lassign $node name sense
        set threshold [format %.4f [gaps::threshold $sense $vdd]]
        set vector v(xadc.$name)
        append text "let x_${name}_0 = -99\n"
        append text "meas tran x_${name}_0 find $vector at=$from > /dev/null\n"
        append text "print x_${name}_0\n"
        for {set n 1} {$n <= $crossings} {incr n} {
            append text "let x_${name}_$n = -1\n"
            append text "meas tran x_${name}_$n when $vector=$threshold cross=$n td=$from > /dev/null\n"
            append text "print x_${name}_$n\n"
        }
    }
    return $text
}

# printed measures of a log, by name
proc gaps::read_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(x_\S+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        # tcl reads nan and inf as doubles, so match the digits
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name reads '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# level at `from` and ascending crossing times of one node
proc gaps::edges {values name from} {
    variable crossings
    set key x_${name}_0
    if {![dict exists $values $key] || [dict get $values $key] < -50} {
        error "$name has no level at the start of the window"
    }
    set level [dict get $values $key]
    set times {}
    set last $from
    set ended 0
    for {set n 1} {$n <= $crossings} {incr n} {
        set key x_${name}_$n
        if {![dict exists $values $key]} {
            error "$name has no value for crossing $n"
        }
        set time [dict get $values $key]
        if {$time == -1} {
            set ended 1
            continue
        }
        if {$ended} {
            error "$name has crossing $n after a missing one"
        }
        if {$n == $crossings} {
            error "$name crosses $crossings times or more; measure more crossings"
        }
        if {$time <= $last} {
            error "$name crossing $n at $time s does not follow the one before"
        }
        lappend times $time
        set last $time
    }
    return [list $level $times]
}

# conducting intervals {make break} of one driver output from `from` to `stop`
proc gaps::intervals {level times threshold sense from stop} {
    if {$sense eq "n"} {
        set on [expr {$level > $threshold}]
    } else {
        set on [expr {$level < $threshold}]
    }
    set intervals {}
    set make $from
    foreach time $times {
        if {$on} {
            lappend intervals [list $make $time]
        } else {
            set make $time
        }
        set on [expr {!$on}]
    }
    if {$on} {
        lappend intervals [list $make $stop]
    }
    return $intervals
}

# union of two interval lists: a line conducts while either of its outputs does
proc gaps::merge {first second} {
    set merged {}
    foreach interval [lsort -real -index 0 [concat $first $second]] {
        lassign $interval make break
        if {[llength $merged] > 0 && $make <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $break)}]
        } else {
            lappend merged [list $make $break]
        }
    }
    return $merged
}

# conducting intervals of every line, from its two driver outputs
proc gaps::line_intervals {values lines vdd from stop} {
    set result [dict create]
    foreach line $lines {
        set union {}
        foreach {name sense} [list g_$line n g_${line}_b p] {
            lassign [gaps::edges $values $name $from] level times
            set threshold [gaps::threshold $sense $vdd]
            set union [gaps::merge $union [gaps::intervals $level $times $threshold $sense $from $stop]]
        }
        dict set result $line $union
    }
    return $result
}

# Smallest gap from a break of one line to a make of the other, for makes inside the
# window. A make while the other line still conducts gives a negative gap, down to that
# line's break. Returns {gap node break_line break make_line make} and the count of pairs
# that had a make after a break, or fails when none had.
proc gaps::smallest {pairs intervals window_start window_end} {
    set best {}
    set seen 0
    foreach pair $pairs {
        lassign $pair node first second
        set found 0
        foreach {other line} [list $first $second $second $first] {
            foreach interval [dict get $intervals $line] {
                set make [lindex $interval 0]
                if {$make < $window_start || $make >= $window_end} {
                    continue
                }
                set break {}
                foreach span [dict get $intervals $other] {
                    lassign $span other_make other_break
                    if {$other_make <= $make && $other_break > $make} {
                        set break $other_break
                        break
                    }
                    if {$other_break <= $make} {
                        set break $other_break
                    }
                }
                if {$break eq ""} {
                    continue
                }
                set found 1
                set gap [expr {$make - $break}]
                if {$best eq "" || $gap < [lindex $best 0]} {
                    set best [list $gap $node $other $break $line $make]
                }
            }
        }
        incr seen $found
    }
    if {$best eq ""} {
        error "no make follows a break in the window"
    }
    return [list $best $seen]
}
