package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {measure decks} {
    source [file join $root scripts $name.tcl]
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

set folder [makeDirectory assemble]
write_file [file join $folder header.spice] "* kit"
write_file [file join $folder plain.spice] ".subckt tgate a b en en_b vdd vss\n.ends"
write_file [file join $folder drawn.spice] ".subckt tgate a b en en_b vdd vss\n.ends\n.SUBCKT residue inp inn\n.ends"
set ::env(SIGNOFF_HEADER) [file join $folder header.spice]

test assemble-keeps "a project include that signoff does not supply stays, made absolute" -body {
    set ::env(SIGNOFF_NETLIST) [file join $folder plain.spice]
    set text [decks::assemble "title" ".include spice/residue.spice\nx1 a b residue"]
    list [regexp -line "^\\.include [file join $root spice residue.spice]$" $text] [regexp {supplied by signoff} $text]
} -result {1 0}

test assemble-drops "an include whose cells signoff supplies is left out" -body {
    set ::env(SIGNOFF_NETLIST) [file join $folder drawn.spice]
    set text [decks::assemble "title" ".include spice/residue.spice\nx1 a b residue"]
    list [regexp -line {^\.include .*spice/residue\.spice$} $text] [regexp {residue\.spice is supplied by signoff} $text]
} -result {0 1}

test subcircuits-missing "a missing netlist fails" -body {
    decks::subcircuits [file join $folder absent.spice]
} -returnCodes error -match glob -result "*is missing"

# ngspice lowercases the strings of a d_cosim model's sim_args, so a project checked out below a
# folder with upper-case letters must still hand Icarus names that survive that
set project [makeDirectory Checkout.Mixed]
file mkdir [file join $project build rtl] [file join $project build run Level_2] [file join $project build run level_3]
write_file [file join $project build rtl control_cosim.vvp] "#! vvp image stand-in"
set saved_root $decks::root

test cosim-lower "the control's image and output files are named relative to the working directory" -body {
    set decks::root $project
    set here [pwd]
    cd $project
    set text [decks::logic [file join $project build run level_3] 851 {smp1}]
    cd $here
    list [regexp {sim_args=\["build/rtl/control_cosim\.vvp" "\+gain_coefficient=851" "\+conversions\+build/run/level_3/conversions\.txt"} $text] \
        [regexp {"\+decisions\+build/run/level_3/decisions\.txt"} $text] [regexp {Checkout} $text]
} -cleanup {
    cd $here
    set decks::root $saved_root
} -result {1 1 0}

test cosim-upper "a run folder that keeps an upper-case letter below the working directory fails by name" -body {
    set decks::root $project
    set here [pwd]
    cd $project
    decks::logic [file join $project build run Level_2] 851 {smp1}
} -cleanup {
    cd $here
    set decks::root $saved_root
} -returnCodes error -match glob -result "ngspice lowercases the file names given to d_cosim, and build/run/Level_2/conversions.txt*"

test level-step "the level deck caps its step at 5 ns, solves with KLU and writes no raw file" -body {
    set decks::root $project
    set here [pwd]
    cd $project
    file mkdir spice
    write_file [file join spice residue.spice] ".subckt residue inp inn\n.ends"
    write_file [file join spice adc.spice] ".subckt adc vinp vinn\n.ends"
    set ::env(SIGNOFF_NETLIST) [file join $folder plain.spice]
    set ::env(SIGNOFF_VDD) 1.8
    set text [decks::read_text [decks::write_level [file join $project build run level_3] 0.5 851]]
    list [regexp -line {^\.tran 1n 8500\.0n 0 5n$} $text] [regexp -line {^\.option klu$} $text] \
        [regexp -line {^write } $text]
} -cleanup {
    cd $here
    set decks::root $saved_root
} -result {1 1 0}

test relative-up "a path beside the working directory climbs to the common folder" -body {
    set here [pwd]
    cd [file join $project build rtl]
    decks::relative_path [file join $project build run level_3 conversions.txt]
} -cleanup {
    cd $here
} -result ../run/level_3/conversions.txt

# runs of a command bench, with a stand-in ngspice on the path that logs when it starts and ends
set runs [makeDirectory runs]
write_file [file join $runs ngspice] "#!/bin/sh
echo \"start \$(date +%s%N)\"
sleep 1
echo \"end \$(date +%s%N)\"
case \"\$2\" in *fail*) exit 1 ;; esac"
file attributes [file join $runs ngspice] -permissions 0755
set pool [makeDirectory pool]
write_file [file join $pool token_0] ""

proc times_of {deck} {
    set text [decks::read_text [file rootname $deck].log]
    regexp {start ([0-9]+)} $text -> start
    regexp {end ([0-9]+)} $text -> end
    list $start $end
}

proc with_runs {pool script} {
    set saved_path $::env(PATH)
    set ::env(PATH) "$::runs:$saved_path"
    set ::env(RIGSHAPE_POOL) $pool
    set code [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved_path
    unset ::env(RIGSHAPE_POOL)
    return -options $options $result
}

test run-alone "without a pool the decks run one after another" -body {
    with_runs "" {
        decks::run_each [list [file join $runs a1.sp] [file join $runs a2.sp]]
    }
    lassign [times_of [file join $runs a1.sp]] start1 end1
    lassign [times_of [file join $runs a2.sp]] start2 end2
    expr {$start2 >= $end1}
} -result 1

test run-token "a free token lets a second deck run beside the first" -body {
    with_runs $pool {
        decks::run_each [list [file join $runs b1.sp] [file join $runs b2.sp]]
    }
    lassign [times_of [file join $runs b1.sp]] start1 end1
    lassign [times_of [file join $runs b2.sp]] start2 end2
    expr {$start2 < $end1 && $start1 < $end2}
} -result 1

test run-token-held "a token that another run holds is left, and every deck still runs" -body {
    set holder [open "|flock [file join $pool token_0] sleep 4" r]
    after 200
    with_runs $pool {
        decks::run_each [list [file join $runs c1.sp] [file join $runs c2.sp]]
    }
    close $holder
    lassign [times_of [file join $runs c1.sp]] start1 end1
    lassign [times_of [file join $runs c2.sp]] start2 end2
    expr {$start2 >= $end1}
} -result 1

test run-failure "a failed run is named and the decks after it are not started" -body {
    catch {with_runs "" {
        decks::run_each [list [file join $runs fail1.sp] [file join $runs d2.sp]]
    }} message
    list [string match "ngspice failed on *fail1.sp*" $message] [file exists [file join $runs d2.log]]
} -result {1 0}

test run-empty-pool "a pool without tokens fails" -body {
    with_runs [makeDirectory empty_pool] {
        decks::run_each [list [file join $runs e1.sp]]
    }
} -returnCodes error -match glob -result "the pool * holds no token"

cleanupTests
