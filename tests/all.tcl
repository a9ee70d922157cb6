# the project's own tests: tcltest files and command tests, with one count line at the end
# usage: tclsh tests/all.tcl SUMMARY_FILE

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
cd $root

# a listed miss is a known failing case: reported, not counted as a failure
set misses {}
if {[file exists [file join $tests misses]]} {
    set handle [open [file join $tests misses] r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed {}

proc tally {name ok} {
    global passed failed missed misses
    if {$ok} {
        incr passed
    } elseif {$name in $misses} {
        lappend missed $name
    } else {
        incr failed
        puts "FAILED $name"
    }
}

# tcltest files
foreach file [lsort [glob -nocomplain [file join $tests *.test]]] {
    set name [file rootname [file tail $file]]
    set code [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        tally $name 0
        continue
    }
    incr passed $pass
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> case]} {
            tally $name:$case 0
        }
    }
    if {$skip > 0} {
        puts "FAILED $name: $skip skipped"
        incr failed $skip
    }
}

# command tests: every run.sh under tests/ passes by its exit status
foreach file [lsort [glob -nocomplain [file join $tests * run.sh]]] {
    set name [file tail [file dirname $file]]
    set code [catch {exec bash $file 2>@1} output]
    puts $output
    tally $name [expr {$code == 0}]
}

foreach name $missed {
    puts "listed miss: $name"
}
set line "$passed passed, $failed failed"
if {$argc > 0} {
    file mkdir [file dirname [lindex $argv 0]]
    set handle [open [lindex $argv 0] w]
    puts $handle $line
    close $handle
}
puts $line
exit [expr {$failed > 0}]
