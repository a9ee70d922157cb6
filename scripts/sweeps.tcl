# readers and statistics of the sweeps kept out of CI (make mismatch, make crossed)

namespace eval sweeps {}

# run logs of one bench in a signoff sim folder, as a dict from corner to its logs in sample order
proc sweeps::runs {folder bench} {
    set found [dict create]
    foreach path [glob -nocomplain -directory [file join $folder $bench] -type d *] {
        set name [file tail $path]
        if {[regexp {^(.+)_sample_([0-9]+)$} $name -> corner sample]} {
            dict lappend found $corner [list $sample [file join $path run.log]]
        } else {
            dict lappend found $name [list 0 [file join $path run.log]]
        }
    }
    if {[dict size $found] == 0} {
        error "no runs of $bench under $folder"
    }
    set runs [dict create]
    dict for {corner entries} $found {
        dict set runs $corner [lmap entry [lsort -integer -index 0 $entries] {lindex $entry 1}]
    }
    return $runs
}

# values of the named figures in one run log
proc sweeps::figures {log names} {
    set text [decks::read_text $log]
    set values [dict create]
    foreach name $names {
        if {[catch {measure::log_value $text $name} value]} {
            error "$log: $value"
        }
        dict set values $name $value
    }
    return $values
}

# count, lowest, highest, mean and sample standard deviation
proc sweeps::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two or more values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $count [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean $sigma]
}

# min and max of a [[spec]] row of a configuration or limits file, by the row's name
proc sweeps::row_limits {path row} {
    set rows {}
    set current {}
    foreach line [split [decks::read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current] > 0} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create table spec] : {}}]
        } elseif {[dict size $current] > 0 && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {[dict size $current] > 0} {
        lappend rows $current
    }
    foreach entry $rows {
        if {![dict exists $entry name] || [dict get $entry name] ne $row} {
            continue
        }
        set limits [dict create]
        foreach key {min max} {
            if {[dict exists $entry $key]} {
                set value [dict get $entry $key]
                if {![string is double -strict $value]} {
                    error "$path: row $row has $key '$value', not a number"
                }
                dict set limits $key $value
            }
        }
        return $limits
    }
    error "$path has no row named $row"
}
