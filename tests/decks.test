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

cleanupTests
