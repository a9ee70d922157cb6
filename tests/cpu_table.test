package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts cpu_table.tcl]

# a signoff run folder with command logs below a temporary build/signoff
proc command_log {config path user system} {
    set log [file join [makeDirectory ci] build signoff $config $path command.log]
    file mkdir [file dirname $log]
    set handle [open $log w]
    puts $handle "gain = 15.8\nbench_user_s = $user\nbench_system_s = $system"
    close $handle
    return [file join [temporaryDirectory] ci build signoff $config]
}

proc row {table config name} {
    dict get $table "$config|$name"
}

# known answers

test places "decks, block runs, commands and fault copies land in their rows" -body {
    list [cpu::place /x/build/signoff/rigshape/spec/residue/tt_sample_1/run.sp] \
        [cpu::place /x/build/signoff/rigshape/spec/transfer/tt/level_3/level.sp] \
        [cpu::place /x/build/signoff/rigshape/spec/model/ss_sample_2/command.log] \
        [cpu::place /x/build/signoff/residue/faults/layout/run/spec/residue/ff/run.sp] \
        [cpu::place /x/benches/cosim_smoke.sp]
} -result {{rigshape residue {}} {rigshape transfer level} {rigshape model {}} {residue {fault layout, residue} {}} {}}

test tally "runs, CPU with system time and the longest run of each place" -body {
    set folder [command_log rigshape spec/transfer/ss_sample_1 200 5]
    set table [cpu::tally [cpu::ngspice_runs [file join $cases cpu_record.txt]] [cpu::command_runs [list $folder]]]
    list [row $table rigshape residue|] [row $table rigshape transfer|] [row $table rigshape transfer|level] \
        [row $table rigshape "fault msb_unit_short, model|residue"] [row $table residue "fault summing_node_beside_output, residue|"] \
        [row $table "" "outside signoff|"]
} -result {{2 153.0 102.0} {1 205.0 205.0} {2 50.5 30.5} {1 12.0 12.0} {1 8.0 8.0} {1 1.6 1.6}}

test sum "block runs are listed beside their bench but not added again" -body {
    set folder [command_log rigshape spec/transfer/ss_sample_1 200 5]
    set text [cpu::rst [cpu::tally [cpu::ngspice_runs [file join $cases cpu_record.txt]] [cpu::command_runs [list $folder]]]]
    regexp {Sum of benches and faults: ([0-9]+) s} $text -> sum
    set sum
} -result 368

test longest-either-order "the longest run does not depend on the order of the runs" -body {
    set forward [cpu::tally {{/a/signoff/c/spec/b/tt/run.sp 5.0} {/a/signoff/c/spec/b/ss/run.sp 9.0}} {}]
    set backward [cpu::tally {{/a/signoff/c/spec/b/ss/run.sp 9.0} {/a/signoff/c/spec/b/tt/run.sp 5.0}} {}]
    list [dict get $forward c|b|] [dict get $backward c|b|]
} -result {{2 14.0 9.0} {2 14.0 9.0}}

# bad input

test garbled-record "a record line out of form fails with its number" -body {
    set path [makeFile "1.0 0.1 1.2 /ci /usr/bin/ngspice -b a.sp\nnot a record line" garbled.txt]
    cpu::ngspice_runs $path
} -returnCodes error -match glob -result "*line 2 is not*"

test deckless-record "a run without a deck fails" -body {
    set path [makeFile "1.0 0.1 1.2 /ci /usr/bin/ngspice -v" deckless.txt]
    cpu::ngspice_runs $path
} -returnCodes error -match glob -result "*line 1 names no deck"

test missing-record "a missing record fails" -body {
    cpu::ngspice_runs [file join [temporaryDirectory] no_such_record.txt]
} -returnCodes error -match glob -result "*is missing"

test untimed-command "a command log without its CPU fails" -body {
    set log [file join [makeDirectory untimed] build signoff rigshape spec logic tt command.log]
    file mkdir [file dirname $log]
    set handle [open $log w]
    puts $handle "failures = 0"
    close $handle
    cpu::command_runs [list [file join [temporaryDirectory] untimed build signoff rigshape]]
} -returnCodes error -match glob -result "*holds no bench_user_s*"

test missing-folder "a run folder that is not there fails" -body {
    cpu::command_runs [list [file join [temporaryDirectory] nowhere]]
} -returnCodes error -match glob -result "*is not a signoff run folder"

test script-exit "the script exits non-zero on a garbled record" -body {
    set path [makeFile "garbled" garbled_script.txt]
    catch {exec tclsh [file join $root scripts cpu_table.tcl] $path [temporaryDirectory] 2>@1} output options
    list [lindex [dict get $options -errorcode] 0] [string match "*cpu_table: *line 1*" $output]
} -result {CHILDSTATUS 1}

cleanupTests
