package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts decks.tcl]
source [file join $root scripts modelrun.tcl]
source [file join $root scripts blocks.tcl]

set residue_log "gain = 15.8\na = 1.94\nk1 = 1.07\nresidue_offset_v = 0.002\nstage2_lsb_v = 0.0208\n"
set weights_log ""
foreach bit {0 1 2 3 4 5} weight {0.325 0.2 0.125 0.075 0.05 0.025} {
    append weights_log "weight${bit}_v = $weight\n"
}
set noise_log "out_common_v = 0.91\nnoise_sampling_v = 1.9e-4\nnoise_caz_v = 1e-4\nnoise_ring_amplifier_v = 2.8e-4
noise_cres2_v = 1e-4\nnoise_cres1_v = 1.2e-4\n"
set comparators_log "balance1_v = 0\nbalance2_v = 1e-9\nnoise_comparator1_v = 1.3e-3\nnoise_comparator2_v = 2e-3\n"

test figures-read "block logs give every model parameter" -body {
    set figures [modelrun::figures $residue_log $weights_log $noise_log $comparators_log]
    list [dict get $figures gain] [dict get $figures weight2_v] [dict size $figures]
} -result {15.8 0.125 18}

test figures-auto-zero "two C_AZ samples reach the residue with the noise gain 136/128" -body {
    set figures [modelrun::figures $residue_log $weights_log $noise_log $comparators_log]
    format %.4e [dict get $figures noise_auto_zero_v]
} -result 1.5026e-04

test figures-cres-pair "a C_RES pair stores the difference of two plates" -body {
    set figures [modelrun::figures $residue_log $weights_log $noise_log $comparators_log]
    format %.4e [dict get $figures noise_cres1_v]
} -result 1.6971e-04

test figures-missing "a block log without a figure fails by name" -body {
    modelrun::figures [string map {"k1 = 1.07" ""} $residue_log] $weights_log $noise_log $comparators_log
} -returnCodes error -result {k1 not found in the simulation log}

test figures-garbled "an unreadable figure fails" -body {
    modelrun::figures $residue_log [string map {0.125 nan} $weights_log] $noise_log $comparators_log
} -returnCodes error -result {weight2_v reads 'nan', not a number}

test figures-latched "a comparator latched at its decision point gives no noise figure" -body {
    modelrun::figures $residue_log $weights_log $noise_log [string map {"balance2_v = 1e-9" "balance2_v = 1.8"} $comparators_log]
} -returnCodes error -result {comparator 2 is not balanced at its decision point}

test figures-railed "a residue stage at a rail in the noise run gives no noise figure" -body {
    modelrun::figures $residue_log $weights_log [string map {"out_common_v = 0.91" "out_common_v = 1.84"} $noise_log] $comparators_log
} -returnCodes error -result {the residue stage of the noise run has its outputs near a rail}

test quiet-terms "quiet turns every noise term off and keeps the rest" -body {
    set quiet [modelrun::quiet [modelrun::figures $residue_log $weights_log $noise_log $comparators_log]]
    list [dict get $quiet noise_sampling_v] [dict get $quiet noise_comparator2_v] [dict get $quiet a]
} -result {0 0 1.94}

set folder [makeDirectory model_cases]
set residues [makeFile "0 0.5\n1 0.4\n2 0.100\n3 -0.200\n4 0.300\n" residues.txt $folder]
set level_log "residue_2 = 0.101\nresidue_3 = -0.2035\nresidue_4 = 0.2999\n"

test residue-difference "largest difference over the periods asked" -body {
    format %.4f [modelrun::residue_difference $residues $level_log 2 4]
} -result 0.0035

test residue-difference-order "the largest wins wherever it lies" -body {
    set log "residue_2 = 0.105\nresidue_3 = -0.2035\nresidue_4 = 0.2999\n"
    format %.4f [modelrun::residue_difference $residues $log 2 4]
} -result 0.0050

test residue-missing-period "a period missing from the model record fails" -body {
    modelrun::residue_difference $residues "residue_5 = 0.1\n" 5 5
} -returnCodes error -match glob -result {*has no residue of period 5}

test residue-garbled "a garbled model record fails" -body {
    set bad [makeFile "2 0.1\nthree 0.2\n" bad_residues.txt $folder]
    modelrun::residue_difference $bad $level_log 2 3
} -returnCodes error -match glob -result {*garbled line 'three 0.2'}

test residue-missing-transistor "a level log without the period fails" -body {
    modelrun::residue_difference $residues "residue_2 = 0.1\n" 2 3
} -returnCodes error -result {residue_3 not found in the simulation log}

set netlist [makeFile ".subckt other a b
xcaz1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends
.subckt ringamp in out
XCAZ1 in gate sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XCAZ2 in gate sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XCAZ3 in gate sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xm1 out gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
" units.spice $folder]

test count-units "units are counted inside their own subcircuit only" -body {
    blocks::count_units $netlist ringamp {^\s*xcaz[0-9]+\s}
} -result 3

test count-units-none "a subcircuit without the units fails" -body {
    blocks::count_units $netlist missing {^\s*xcaz[0-9]+\s}
} -returnCodes error -match glob -result {no * units in subcircuit missing of *}

set bench "vsmp smp 0 pulse(0 1.8 0 1n 1n 10n 20n)
vcmp2 cmp2 0 pwl(0 1.8 1n 1.8 2n 0
+ 3n 0 4n 1.8)
vcmp20 cmp20 0 1.8
xk2 t2n t2p g_cmp2 k2p k2n vdda vssa strongarm2
"

test element-continued "an element is taken with its continuation lines and no other" -body {
    blocks::element $bench vcmp2
} -result "vcmp2 cmp2 0 pwl(0 1.8 1n 1.8 2n 0\n+ 3n 0 4n 1.8)"

test element-missing "a bench without the element fails by name" -body {
    blocks::element $bench vclock
} -returnCodes error -result {benches/residue.sp defines 0 elements named vclock, not one}

test element-twice "a bench that defines the element twice fails" -body {
    blocks::element "$bench$bench" vcmp2
} -returnCodes error -result {benches/residue.sp defines 2 elements named vcmp2, not one}

test hold-source "a held source keeps its nodes and leaves every other line" -body {
    blocks::hold_source $bench vcmp2 0
} -result "vsmp smp 0 pulse(0 1.8 0 1n 1n 10n 20n)
vcmp2 cmp2 0 0
vcmp20 cmp20 0 1.8
xk2 t2n t2p g_cmp2 k2p k2n vdda vssa strongarm2
"

# the coefficient deck from the project's residue bench, with a stand-in for signoff's netlists
set header [makeFile "* header\n" header.spice $folder]
set cells [makeFile ".subckt residue a b\n.ends\n" cells.spice $folder]

test coefficient-deck "the coefficient run holds the stage-2 comparator in reset, solves with KLU and keeps the default tolerances" -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set deck [decks::read_text [blocks::write_residue $folder]]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list [regexp -all -line {^vcmp2 cmp2 0 0$} $deck] [regexp -all -line {^\+.*126\*T} $deck] \
        [regexp -all -line {^\.option klu$} $deck] [regexp -all -line {^tran 5n 3\.9u$} $deck] \
        [regexp -all -line {^\.option reltol=1e-4 method=gear$} $deck] [regexp -all -line {pace_from=190n} $deck] \
        [regexp -all {trtol} $deck]
} -result {1 0 1 1 0 0 0}

test noise-terms-apart "the sampling and sharing terms are a circuit of their own, and no noise deck uses KLU" -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [makeFile ".subckt ringamp in out gate gate2 first
xcaz1 in gate sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcst1 first gate2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends
" ringamp.spice $folder]
    set deck [decks::read_text [blocks::write_noise $folder]]
    set terms [decks::read_text [file join $folder noise_terms.sp]]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list [regexp -all -line "^source [file join $folder noise_terms.sp]\$" $deck] \
        [regexp -all -line {^xs1p } $deck] [regexp -all -line {^xs1p } $terms] \
        [regexp -all -line {^xres } $terms] [regexp -all -line {^xcaz_[0-9]+ az } $terms] \
        [regexp -all -nocase {klu} "$deck$terms"]
} -result {1 0 1 0 1 0}

test params-written "a parameter file holds one name and value a line" -body {
    set path [file join $folder written.params]
    modelrun::write_params $path {gain 16 a 1.949}
    decks::read_text $path
} -result "gain 16\na 1.949\n"

test binary-missing "a run without the built model fails with the make target" -body {
    set saved $modelrun::binary
    set modelrun::binary [file join $folder none model_tb]
    set code [catch {modelrun::run x y {}} message]
    set modelrun::binary $saved
    list $code $message
} -match glob -result {1 {*model_tb is missing; run make model}}

# the built model at two DC levels of opposite sign: a factor or sign slip in the model, the
# recombination or the record moves the mean by far more than the half stage-2 step of offset
testConstraint model [file executable $modelrun::binary]
set params [file join $folder nominal.params]
modelrun::write_params $params {gain 16}

test model-half-scale "+0.5 FS reads 256 LSB within one" -constraints model -body {
    set record [modelrun::run $params [file join $folder plus.txt] {mode dc level 0.4 skip 8 count 64}]
    expr {abs([modelrun::mean_lsb $record] - 256.0) < 1.0}
} -result 1

test model-negative "-0.25 FS reads -128 LSB within one" -constraints model -body {
    set record [modelrun::run $params [file join $folder minus.txt] {mode dc level -0.2 skip 8 count 64}]
    expr {abs([modelrun::mean_lsb $record] + 128.0) < 1.0}
} -result 1

test model-bad-params "an unknown parameter stops the model" -constraints model -body {
    set bad [file join $folder bad.params]
    modelrun::write_params $bad {gian 16}
    modelrun::run $bad [file join $folder bad.txt] {mode dc level 0.1 count 8}
} -returnCodes error -match glob -result {*unknown parameter gian*}


test bench-outside-signoff "the model bench outside signoff fails" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} output]
    array set ::env $saved
    list $code $output
} -match glob -result {1 {model: SIGNOFF_DIR is not set*}}

removeDirectory model_cases
cleanupTests
