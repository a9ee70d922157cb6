# error-feedback coefficients and gain of the residue stage, from the model's coefficient run
# usage: tclsh scripts/coefficient.tcl

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir blocks.tcl]

proc fail {message} {
    puts stderr "coefficient: $message"
    exit 1
}

if {[catch {decks::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    fail $message
}
set folder [file join $::env(SIGNOFF_DIR) residue]
file mkdir $folder
if {[catch {
    set deck [blocks::write_residue $folder]
    decks::run $deck
    set log [decks::read_text [file rootname $deck].log]
    foreach name {a k1 gain residue_offset_v stage2_lsb_v cpu_s} {
        puts "$name = [measure::log_value $log $name]"
    }
} message]} {
    fail $message
}
