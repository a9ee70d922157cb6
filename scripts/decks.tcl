# ngspice decks of the command benches: block runs and whole-converter levels

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # clock period and reset release, in ns
    variable tick 31.25
    variable reset_ns 100.0
    # periods simulated a level: the first word (sample 2) leaves in tick 10 of period 3,
    # so the sixth leaves in period 8
    variable periods 8.4
}

# a command bench runs only under signoff, which sets these
proc decks::require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run through signoff"
        }
    }
}

# a DC input level in full-scale units
proc decks::check_level {level} {
    if {![string is double -strict $level] || abs($level) > 1.0} {
        error "level '$level' is not a number within +-1 full scale"
    }
}

proc decks::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# names of the subcircuits that a netlist file defines
proc decks::subcircuits {path} {
    set names {}
    foreach {match name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [decks::read_text $path]] {
        lappend names [string tolower $name]
    }
    return $names
}

# a project deck made whole: kit header, cell netlists, absolute includes. A project include
# whose subcircuits signoff already supplies (a drawn cell, extracted) is left out.
proc decks::assemble {title body} {
    variable root
    set supplied [decks::subcircuits $::env(SIGNOFF_NETLIST)]
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set path [file join $root $path]
            set defined [decks::subcircuits $path]
            set missing 0
            foreach name $defined {
                if {$name ni $supplied} {
                    incr missing
                }
            }
            if {[llength $defined] > 0 && $missing == 0} {
                append text "* $path is supplied by signoff\n"
                continue
            }
            set line ".include $path"
        }
        append text $line \n
    }
    return $text
}

proc decks::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ngspice on one thread, with its CPU time at the end of the log
proc decks::run {deck} {
    decks::run_each [list $deck]
}

# The pool of extra cores for command benches: lock files in the folder RIGSHAPE_POOL, which the
# Makefile sets aside beside the cores that it gives the configurations. Outside it there is none.
proc decks::tokens {} {
    if {![info exists ::env(RIGSHAPE_POOL)] || $::env(RIGSHAPE_POOL) eq ""} {
        return {}
    }
    set tokens [lsort [glob -nocomplain -directory $::env(RIGSHAPE_POOL) token_*]]
    if {[llength $tokens] == 0} {
        error "the pool $::env(RIGSHAPE_POOL) holds no token"
    }
    return $tokens
}

# one ngspice run in the background on a slot: the bench's own core, or a token that flock must
# take at once. The channel reaches its end when the run has ended.
proc decks::launch {deck slot} {
    set log [file rootname $deck].log
    set command [list sh -c {exec /usr/bin/time -f "cpu_s = %U" ngspice -b "$0" > "$1" 2>&1} $deck $log]
    if {$slot ne "own"} {
        set command [list flock -n -E 75 $slot {*}$command]
    }
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list decks::ended $channel]
    return $channel
}

proc decks::ended {channel} {
    variable ended
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ended $channel
    }
}

# Decks of a command bench. signoff counts the bench as one simulation, so it runs one deck at a
# time on its own core, and one more on each token of the pool that it can take. A token that
# another bench holds is tried again after 10 s or when a run ends. A failure stops the rest.
proc decks::run_each {decks} {
    variable ended {}
    set waiting $decks
    set running {}
    set busy {}
    set failures {}
    while {([llength $waiting] > 0 && [llength $failures] == 0) || [dict size $running] > 0} {
        # the pool is read again each time, because it grows when the drawn stage's run ends
        foreach slot [concat own [decks::tokens]] {
            if {[llength $waiting] == 0 || [llength $failures] > 0} {
                break
            }
            if {$slot in $busy || $slot in [lmap {channel run} $running {lindex $run 1}]} {
                continue
            }
            set deck [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            dict set running [decks::launch $deck $slot] [list $deck $slot]
        }
        if {[llength $ended] == 0} {
            set timer [after 10000 [list lappend [namespace current]::ended timer]]
            vwait [namespace current]::ended
            after cancel $timer
        }
        set taken {}
        foreach channel $ended {
            if {$channel eq "timer"} {
                continue
            }
            lassign [dict get $running $channel] deck slot
            dict unset running $channel
            fconfigure $channel -blocking 1
            if {![catch {close $channel} message options]} {
                continue
            }
            set code [dict get $options -errorcode]
            if {$slot ne "own" && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 75} {
                set waiting [linsert $waiting 0 $deck]
                lappend taken $slot
                continue
            }
            lappend failures "ngspice failed on $deck ($message); see [file rootname $deck].log"
        }
        set busy $taken
        set ended {}
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# mean power from the analog supply and the three references, in W
proc decks::power {log} {
    set total 0.0
    foreach {source volts} {vdda vdda_v vrefp vrefp_v vrefn vrefn_v vcm vcm_v} {
        set current [measure::log_value $log i_$source]
        set level [measure::log_value $log $volts]
        set total [expr {$total + [measure::source_power $level $current]}]
    }
    return $total
}

# residue-stage output of each period where the CDAC2 top plate opens, in the middle of tick 27:
# the clock crosses vdd/2 half a nanosecond into each edge, the count starts two edges after
# reset, and the switch drivers add about a nanosecond
proc decks::residue_measures {} {
    variable tick
    variable reset_ns
    set start [expr {5 * $tick + 0.5}]
    set text "let vres = v(xadc.outp) - v(xadc.outn)\n"
    for {set period 0} {$period < int($decks::periods)} {incr period} {
        set at [expr {$start + ($period * 32 + 27.5) * $tick + 1.0}]
        append text "meas tran residue_$period find vres at=${at}n\n"
    }
    return $text
}

# names of the control's 53 phase lines, in the order of the cosim output vector
proc decks::phase_lines {} {
    set lines {smp1 tsmp1 cmp1_clk}
    foreach group {up1 dn1 cm1} {
        foreach bit {0 1 2 3 4 5} {
            lappend lines ${group}_$bit
        }
    }
    lappend lines smp2 tsmp2 cmp2_clk
    foreach group {up2 dn2 cm2} {
        foreach bit {0 1 2 3 4 5} {
            lappend lines ${group}_$bit
        }
    }
    lappend lines az en amp cs2 cs1a cs1b fb1a fb1b rst2 rst1a rst1b
    return $lines
}

# whole converter at one DC level (full-scale units) with the control in d_cosim
proc decks::write_level {folder level coefficient {count {}} {measures {}}} {
    variable tick
    variable reset_ns
    if {$count eq ""} {
        set count $decks::periods
    }
    set lines [decks::phase_lines]
    set stop [expr {$reset_ns + $count * 32 * $tick}]
    # power is averaged over whole conversions once the pipeline is full
    set power_from [expr {$reset_ns + 3 * 32 * $tick}]
    set power_to [expr {$power_from + floor($count - 3) * 32 * $tick}]
    set half [expr {0.4 * $level}]

    set body "
.include spice/residue.spice
.include spice/adc.spice

* supply and bench references through 10 ohm
vdda vdda 0 {vdd}
vrefp vrefp_s 0 1.3
vrefn vrefn_s 0 0.5
vcm vcm_s 0 0.9
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm vcm_s vcm 10

* differential input through 500 ohm per side
vinp vinp_s 0 [expr {0.9 + $half}]
vinn vinn_s 0 [expr {0.9 - $half}]
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* clock with 1 ns edges and reset, from the bench
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n [expr {$tick / 2 - 1}]n ${tick}n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 ${reset_ns}n 0 [expr {$reset_ns + 1}]n {vdd})
rrst rst_s rst_n 50

[decks::logic $folder $coefficient $lines]

xadc vinp vinn vrefp vrefn vcm vdda 0 [join $lines { }] cmp1 cmp2 adc

.save v(xadc.outp) v(xadc.outn) v(amp) i(vdda) i(vrefp) i(vrefn) i(vcm)
.option klu
.tran 1n ${stop}n 0 5n

.control
set num_threads=1
run
meas tran i_vdda avg i(vdda) from=${power_from}n to=${power_to}n
meas tran i_vrefp avg i(vrefp) from=${power_from}n to=${power_to}n
meas tran i_vrefn avg i(vrefn) from=${power_from}n to=${power_to}n
meas tran i_vcm avg i(vcm) from=${power_from}n to=${power_to}n
echo \"vdda_v = $::env(SIGNOFF_VDD)\"
echo \"vrefp_v = 1.3\"
echo \"vrefn_v = 0.5\"
echo \"vcm_v = 0.9\"
$measures
.endc
.end
"
    set deck [file join $folder level.sp]
    decks::write $deck [decks::assemble "rigshape level $level" $body]
    return $deck
}

# a path as seen from the working directory, which the ngspice runs inherit
proc decks::relative_path {path} {
    set target [file split [file normalize $path]]
    set here [file split [file normalize [pwd]]]
    set common 0
    while {$common < [llength $here] && $common < [llength $target]
           && [lindex $here $common] eq [lindex $target $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $here] - $common}] ..] [lrange $target $common end]]
    if {[llength $parts] == 0} {
        return .
    }
    return [file join {*}$parts]
}

# a file named to the control in d_cosim: ngspice lowercases the strings of sim_args, so the name
# is relative to the working directory, and one that still holds an upper-case letter fails here
# instead of leaving Icarus without its image or its output files
proc decks::cosim_path {path} {
    set relative [decks::relative_path $path]
    if {$relative ne [string tolower $relative]} {
        error "ngspice lowercases the file names given to d_cosim, and $relative (from [pwd]) holds\
            upper-case letters; run from a folder whose path to the project's build folder is lower case"
    }
    return $relative
}

# the control in d_cosim under Icarus, its bridges, and the comparator returns
proc decks::logic {folder coefficient lines} {
    variable root
    set image [file join $root build rtl control_cosim.vvp]
    if {![file exists $image]} {
        error "$image is missing; run make rtl"
    }
    set vvp [decks::cosim_path $image]
    set digital {}
    foreach line $lines {
        lappend digital d_$line
    }
    set conversions [decks::cosim_path [file join $folder conversions.txt]]
    set decisions [decks::cosim_path [file join $folder decisions.txt]]
    # 1 kohm stands for the cell driving each line; a bridge straight into swdrv stalls the step
    set drivers {}
    foreach line $lines {
        append drivers "r_$line ${line}_logic $line 1k\n"
    }
    return "* conversion control and bridges
.model control_logic d_cosim simulation=\"ivlng\" delay=300p
+ sim_args=\[\"$vvp\" \"+gain_coefficient=$coefficient\" \"+conversions+$conversions\"
+ \"+decisions+$decisions\"\]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
ainputs \[clk rst_n cmp1 cmp2\] \[d_clk d_rst_n d_cmp1 d_cmp2\] logic_in
alogic \[d_clk d_rst_n d_cmp1 d_cmp2\] \[[join $digital { }]\] control_logic
alines \[[join $digital { }]\] \[[join [lmap line $lines {set line ${line}_logic}] { }]\] logic_out
$drivers"
}
