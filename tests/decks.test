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

cleanupTests
