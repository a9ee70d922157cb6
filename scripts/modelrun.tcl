# runs of the real-number model (model/model_tb.sv, built by make model)

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable binary [file join $root build model model_tb]
    # named noise terms of the parameter file, in the order printed
    variable terms {sampling auto_zero ring_amplifier cres2 cres1 comparator1 comparator2}
    # V of differential input a data_out code (1.6 V over 16384 codes)
    variable volts_per_code [expr {1.6 / 16384.0}]
}

proc modelrun::require_binary {} {
    variable binary
    if {![file executable $binary]} {
        error "$binary is missing; run make model"
    }
}

# parameter file of the model: "name value" a line
proc modelrun::write_params {path figures} {
    set handle [open $path w]
    dict for {name value} $figures {
        puts $handle "$name $value"
    }
    close $handle
}

# one run; options are the plusargs of model_tb without the plus
proc modelrun::run {params record options {residue {}}} {
    variable binary
    modelrun::require_binary
    set arguments [list +params=$params +conversions=$record]
    if {$residue ne ""} {
        lappend arguments +residue=$residue
    }
    foreach {name value} $options {
        lappend arguments +$name=$value
    }
    if {[catch {exec $binary {*}$arguments 2>@1} output]} {
        error "model run failed: $output"
    }
    if {![file exists $record] || [file size $record] == 0} {
        error "model run wrote no record to $record"
    }
    return $record
}

# the model's parameters from this corner's block logs, noise terms as the model takes them
proc modelrun::figures {residue_log weights_log noise_log comparators_log} {
    set figures {}
    foreach name {gain a k1 residue_offset_v stage2_lsb_v} {
        dict set figures $name [measure::log_value $residue_log $name]
    }
    foreach bit {0 1 2 3 4 5} {
        dict set figures weight${bit}_v [measure::log_value $weights_log weight${bit}_v]
    }
    set gain [dict get $figures gain]
    # the ring amplifier's output noise is taken as it is; the two C_AZ samples reach the residue
    # with the noise gain (C_s + C_F)/C_s = 136/128 of the stage; each C_RES pair stores the
    # difference of two plates
    dict set figures noise_sampling_v [measure::log_value $noise_log noise_sampling_v]
    dict set figures noise_auto_zero_v [expr {sqrt(2.0) * 136.0 / 128.0
                                              * [measure::log_value $noise_log noise_caz_v]}]
    # an amplifier whose DC point sits near a rail gives no noise figure
    if {abs([measure::log_value $noise_log out_common_v] - 0.9) > 0.3} {
        error "the residue stage of the noise run has its outputs near a rail"
    }
    dict set figures noise_ring_amplifier_v [measure::log_value $noise_log noise_ring_amplifier_v]
    dict set figures noise_cres2_v [expr {sqrt(2.0) * [measure::log_value $noise_log noise_cres2_v]}]
    dict set figures noise_cres1_v [expr {sqrt(2.0) * [measure::log_value $noise_log noise_cres1_v]}]
    # a comparator whose DC point is not balanced gives no noise figure
    foreach stage {1 2} {
        if {[measure::log_value $comparators_log balance${stage}_v] > 0.01} {
            error "comparator $stage is not balanced at its decision point"
        }
        dict set figures noise_comparator${stage}_v [measure::log_value $comparators_log noise_comparator${stage}_v]
    }
    return $figures
}

# the same figures with every noise term off
proc modelrun::quiet {figures} {
    variable terms
    foreach term $terms {
        dict set figures noise_${term}_v 0
    }
    return $figures
}

# mean data_out of a record in 10-bit LSB
proc modelrun::mean_lsb {record} {
    set words [measure::read_conversions $record]
    set sum 0.0
    foreach word $words {
        set sum [expr {$sum + [lindex $word 3]}]
    }
    return [expr {$sum / [llength $words] / 16.0}]
}

# a DC staircase for the trim, from -0.95 to +0.95 FS
proc modelrun::staircase {folder figures seed} {
    set params [file join $folder staircase.params]
    modelrun::write_params $params [dict merge $figures [list seed $seed]]
    set capture [file join $folder staircase.txt]
    modelrun::run $params $capture {mode staircase from -0.76 to 0.76 steps 487 per_step 16 settle 4
        gain_coefficient 64}
    return $capture
}

# largest difference of the residue-stage output, model replay against the transistor level log,
# over periods from..to, in V
proc modelrun::residue_difference {residues log from to} {
    set values {}
    foreach line [split [decks::read_text $residues] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "$residues holds a garbled line '$line'"
        }
        dict set values [lindex $line 0] [lindex $line 1]
    }
    set worst 0.0
    for {set period $from} {$period <= $to} {incr period} {
        if {![dict exists $values $period]} {
            error "$residues has no residue of period $period"
        }
        set transistor [measure::log_value $log residue_$period]
        set worst [expr {max($worst, abs([dict get $values $period] - $transistor))}]
    }
    return $worst
}

# replay file of a transistor level: its decisions of every sample from the first, each with the
# residue-stage output of that sample from the level log
proc modelrun::write_replay {decisions log path} {
    set lines {}
    set sample 0
    foreach line [split [decks::read_text $decisions] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]]} {
            error "$decisions holds a garbled line '$line'"
        }
        lappend lines "$line [measure::log_value $log residue_$sample]"
        incr sample
    }
    if {$sample == 0} {
        error "$decisions holds no decision"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $sample
}
