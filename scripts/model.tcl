# real-number model of the converter at this corner and seed: block runs, trim, -1 dBFS spectrum
# usage: tclsh scripts/model.tcl

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir blocks.tcl]
source [file join $script_dir modelrun.tcl]
source [file join $script_dir spectrum.tcl]
source [file join $script_dir trim.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {decks::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    fail $message
}
if {[catch {modelrun::require_binary} message]} {
    fail $message
}
set work $::env(SIGNOFF_DIR)
# noise draws follow the mismatch sample, so each sample has its own fixed seed
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed [expr {$::env(SIGNOFF_SEED) + 1}]
}

# record: 16384 conversions, the tone on bin 67, -1 dBFS of the 0.8 V half range
set points 16384
set tone_bin 67
set amplitude [expr {0.8 * pow(10.0, -1.0 / 20.0)}]
set band_bins [expr {$points * 62500 / 1000000}]
# stage-1 comparator offset of 3 sigma (2 mV sigma) for the overload count
set offset_3sigma 0.006

# block runs, one after another
if {[catch {blocks::run $work} decks]} {
    fail $decks
}
if {[catch {
    set figures [modelrun::figures {*}[lmap deck $decks {decks::read_text [file rootname $deck].log}]]
} message]} {
    fail "block runs: $message"
}
dict for {name value} $figures {
    puts "$name = $value"
}

# trim on this corner's staircase
set folder [file join $work model]
file mkdir $folder
if {[catch {
    set capture [modelrun::staircase $folder $figures $seed]
    set trimmed [trim::run $capture]
} message]} {
    fail "trim: $message"
}
set coefficient [dict get $trimmed gain_coefficient]
puts "gain_coefficient = $coefficient"
puts "trim_gain = [format %.4f [dict get $trimmed trim_gain]]"
puts "trim_transitions = [dict get $trimmed transitions]"

# the tone with every term, then without each term in turn: a term's in-band noise is that of the
# whole run less that of the run without it. The run with none is not the reference, because its
# quantisation error repeats with the tone and leaves the band. A term below the resolution of one
# record (a few 1e-10 V^2) can read negative.
proc tone {folder name figures seed coefficient} {
    global points tone_bin amplitude
    set params [file join $folder $name.params]
    modelrun::write_params $params [dict merge $figures [list seed $seed]]
    set record [file join $folder $name.txt]
    modelrun::run $params $record [list mode sine amplitude $amplitude bin $tone_bin points $points \
        skip 16 gain_coefficient $coefficient]
    return $record
}

if {[catch {
    set result [spectrum::analyse [tone $folder all $figures $seed $coefficient] $points]
    set quiet [modelrun::quiet $figures]
    set quiet_record [tone $folder quiet $quiet $seed $coefficient]
    set quiet_result [spectrum::analyse $quiet_record $points]
    set terms {}
    foreach term $modelrun::terms {
        set without [dict replace $figures noise_${term}_v 0]
        set without_result [spectrum::analyse [tone $folder $term $without $seed $coefficient] $points]
        lappend terms $term [expr {[dict get $result noise_v2] - [dict get $without_result noise_v2]}]
    }
} message]} {
    fail "spectrum: $message"
}
puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
puts "signal_dbfs = [format %.2f [dict get $result signal_dbfs]]"
puts "harmonic_dbc = [format %.2f [dict get $result harmonic_dbc]]"
puts "harmonic_order = [dict get $result harmonic_order]"
puts "inband_noise_v2 = [format %.3e [dict get $result noise_v2]]"
puts "quiet_sndr_db = [format %.2f [dict get $quiet_result sndr_db]]"
foreach {term power} $terms {
    puts "inband_${term}_v2 = [format %.3e $power]"
}

# stage-2 top and bottom codes at +-0.9 FS and in the tone, with 3 sigma stage-1 offsets
set overloads 0
if {[catch {
    foreach offset [list $offset_3sigma -$offset_3sigma] {
        set shifted [dict merge $figures [list comparator1_offset_v $offset seed $seed]]
        set params [file join $folder overload.params]
        modelrun::write_params $params $shifted
        foreach run [list [list mode dc level 0.72 count 256] [list mode dc level -0.72 count 256] \
                         [list mode sine amplitude $amplitude bin $tone_bin points $points skip 16]] {
            set record [file join $folder overload.txt]
            modelrun::run $params $record [concat $run [list gain_coefficient $coefficient]]
            foreach word [measure::read_conversions $record] {
                if {[lindex $word 2] == -32 || [lindex $word 2] == 31} {
                    incr overloads
                }
            }
        }
    }
} message]} {
    fail "overload count: $message"
}
puts "overload_count = $overloads"
