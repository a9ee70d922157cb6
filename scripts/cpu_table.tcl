# CPU of every bench, block run and fault of a whole signoff run, as an RST table
# usage: tclsh scripts/cpu_table.tcl NGSPICE_RECORD SIGNOFF_FOLDER...

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval cpu {}

# Where a run belongs, from the path of its deck or command log below build/signoff: the
# configuration, the bench (or the fault whose copy reran it), and the block run inside a command
# bench, or "" for the bench's own deck or command.
proc cpu::place {path} {
    if {![regexp {/signoff/([^/]+)/(spec|faults)/(.*)$} $path -> config check rest]} {
        return {}
    }
    set parts [file split $rest]
    set prefix ""
    if {$check eq "faults"} {
        if {[lrange $parts 1 2] ne {run spec}} {
            return {}
        }
        set prefix "fault [lindex $parts 0], "
        set parts [lrange $parts 3 end]
    }
    if {[llength $parts] < 3} {
        return {}
    }
    set block ""
    if {[llength $parts] > 3} {
        set block [regsub {_[0-9]+$} [lindex $parts 2] ""]
    }
    return [list $config $prefix[lindex $parts 0] $block]
}

# ngspice runs from the record that the CI wrapper appends: user, system and wall seconds, the
# working folder, then the command line
proc cpu::ngspice_runs {record} {
    set runs {}
    set number 0
    foreach line [split [decks::read_text $record] \n] {
        incr number
        # GNU time puts this line before the record of a run that failed, such as a test's
        if {[string trim $line] eq ""
            || [regexp {^Command (exited with non-zero status|terminated by signal) [0-9]+$} $line]} {
            continue
        }
        if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+) (\S+) (.*)$} $line -> user system wall folder command]} {
            error "$record line $number is not 'user system wall folder command': $line"
        }
        set deck ""
        foreach word $command {
            if {[string match *.sp $word]} {
                set deck $word
            }
        }
        if {$deck eq ""} {
            error "$record line $number names no deck"
        }
        if {[file pathtype $deck] ne "absolute"} {
            set deck [file join $folder $deck]
        }
        lappend runs [list $deck [expr {double($user) + $system}]]
    }
    return $runs
}

# command benches, from the CPU that /usr/bin/time prints into each command log
proc cpu::command_runs {folders} {
    set runs {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "$folder is not a signoff run folder"
        }
        foreach log [cpu::find $folder command.log] {
            set text [decks::read_text $log]
            if {![regexp -line {^bench_user_s = ([0-9.]+)$} $text -> user]
                || ![regexp -line {^bench_system_s = ([0-9.]+)$} $text -> system]} {
                error "$log holds no bench_user_s and bench_system_s"
            }
            lappend runs [list $log [expr {double($user) + $system}]]
        }
    }
    return $runs
}

proc cpu::find {folder name} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[cpu::find $path $name]
        } elseif {[file tail $path] eq $name} {
            lappend found $path
        }
    }
    return $found
}

# runs, CPU and longest run of each place; a block run inside a command bench counts for the bench
# too, through the command's own time, so it is listed beside it and not added again
proc cpu::tally {ngspice commands} {
    set table {}
    foreach run [concat $ngspice $commands] {
        lassign $run path seconds
        set place [cpu::place $path]
        if {$place eq ""} {
            lappend place "" "outside signoff" ""
        }
        set key [join $place |]
        if {![dict exists $table $key]} {
            dict set table $key {0 0.0 0.0}
        }
        lassign [dict get $table $key] count total longest
        dict set table $key [list [incr count] [expr {$total + $seconds}] [expr {max($longest, $seconds)}]]
    }
    return $table
}

proc cpu::rst {table} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Configuration\n     - Bench, block run or fault\n     - Runs\n     - CPU (s)\n     - Longest run (s)\n"
    set sum 0.0
    foreach key [lsort [dict keys $table]] {
        lassign [split $key |] config bench block
        lassign [dict get $table $key] count total longest
        set name $bench
        if {$block ne ""} {
            set name "$bench, block run $block"
        } else {
            set sum [expr {$sum + $total}]
        }
        append text "   * - $config\n     - $name\n     - $count\n     - [format %.0f $total]\n     - [format %.0f $longest]\n"
    }
    append text "\nSum of benches and faults: [format %.0f $sum] s ([format %.1f [expr {$sum / 60.0}]] core-minutes).\n"
    return $text
}

if {[info script] eq $::argv0} {
    if {$argc < 2} {
        puts stderr "usage: tclsh scripts/cpu_table.tcl NGSPICE_RECORD SIGNOFF_FOLDER..."
        exit 2
    }
    if {[catch {
        set table [cpu::tally [cpu::ngspice_runs [lindex $argv 0]] [cpu::command_runs [lrange $argv 1 end]]]
        puts -nonewline [cpu::rst $table]
    } message]} {
        puts stderr "cpu_table: $message"
        exit 1
    }
}
