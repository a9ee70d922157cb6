# datasheet plots from the sign-off runs
# usage: tclsh scripts/plots.tcl RIGSHAPE_RUN RESIDUE_RUN OUT_FOLDER [PLOT ...]

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir decks.tcl]
source [file join $script_dir spectrum.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {model_spectrum transfer residue_settling}
    # the five levels of the typical transfer bench, in full-scale units
    variable levels {-0.9 -0.48125 0.025 0.41875 0.9}
    variable linearity_lsb 1.5
    variable record_length 16384
    # first amplify phase, ticks 21 to 29 of period 0, which holds the full-scale step
    variable tick 31.25e-9
    variable amplify_start 21
    variable amplify_end 29
    variable settling_stop 1.2e-6
    variable bound_mv 2.0
    variable bound_ns 200.0
    variable size "640,400"
    variable blue "#1f4e9a"
    variable red "#c03020"
}

# log name of a level, with m for minus and p for the decimal point
proc plots::level_name {level} {
    string map {- m . p} $level
}

# averages of the five levels under a prefix, in level order
proc plots::level_averages {text prefix} {
    variable levels
    set averages {}
    foreach level $levels {
        set name ${prefix}average_[level_name $level]_lsb
        if {![regexp "(?n)^\\s*$name\\s*=" $text]} {
            error "$name is missing"
        }
        lappend averages [measure::log_value $text $name]
    }
    return $averages
}

# signed distance of each average from the line through the outer two
proc plots::endpoint_errors {levels averages} {
    if {[llength $levels] < 3 || [llength $levels] != [llength $averages]} {
        error "need three or more levels with one average each"
    }
    set x0 [lindex $levels 0]
    set x1 [lindex $levels end]
    set y0 [lindex $averages 0]
    set y1 [lindex $averages end]
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set errors {}
    foreach level $levels average $averages {
        lappend errors [expr {$average - $y0 - $slope * ($level - $x0)}]
    }
    return $errors
}

# end-point errors of the transistors and, where the log holds them, of the model
proc plots::transfer_data {run} {
    variable levels
    set path [file join $run spec transfer_tt tt command.log]
    if {![file isdirectory $run]} {
        error "run folder $run is missing"
    }
    set text [decks::read_text $path]
    if {[catch {level_averages $text ""} averages]} {
        error "$path: $averages"
    }
    set data [dict create transistors [endpoint_errors $levels $averages]]
    if {[regexp {(?n)^\s*model_average_} $text]} {
        if {[catch {level_averages $text model_} averages]} {
            error "$path: $averages"
        }
        dict set data model [endpoint_errors $levels $averages]
    }
    return $data
}

# runs of the model bench as {folder sndr_db}, sorted by folder name
proc plots::model_runs {run} {
    set bench [file join $run spec model]
    if {![file isdirectory $bench]} {
        error "model bench folder $bench is missing"
    }
    set runs {}
    foreach folder [lsort [glob -nocomplain -type d -directory $bench *]] {
        set path [file join $folder command.log]
        if {[catch {measure::log_value [decks::read_text $path] sndr_db} sndr]} {
            error "$path: $sndr"
        }
        lappend runs [list $folder $sndr]
    }
    if {[llength $runs] == 0} {
        error "model bench folder $bench holds no run"
    }
    return $runs
}

proc plots::worst_run {runs} {
    set worst [lindex $runs 0]
    foreach entry [lrange $runs 1 end] {
        if {[lindex $entry 1] < [lindex $worst 1]} {
            set worst $entry
        }
    }
    return $worst
}

# "ss, sample 2" from a run folder named ss_sample_2
proc plots::run_label {folder} {
    set name [file tail $folder]
    if {[regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {
        return "$corner, sample $sample"
    }
    return $name
}

# {frequency_hz dbfs} of bins 1 to N/2
proc plots::spectrum_points {record} {
    set powers [spectrum::power $record]
    set count [llength $record]
    set full_scale [expr {$spectrum::full_scale_codes ** 2 / 2.0}]
    set points {}
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        set power [lindex $powers $bin]
        # an empty bin would have no logarithm, so it is drawn at -200 dBFS
        set dbfs [expr {$power > 0.0 ? 10.0 * log10($power / $full_scale) : -200.0}]
        lappend points [list [expr {$bin * $spectrum::rate / $count}] $dbfs]
    }
    return $points
}

# the corner folder with the largest settle_error_mv of the residue bench
proc plots::settling_corner {run} {
    set bench [file join $run spec residue]
    if {![file isdirectory $bench]} {
        error "residue bench folder $bench is missing"
    }
    set worst ""
    foreach folder [lsort [glob -nocomplain -type d -directory $bench *]] {
        set path [file join $folder run.log]
        if {[catch {measure::log_value [decks::read_text $path] settle_error_mv} error_mv]} {
            error "$path: $error_mv"
        }
        if {$worst eq "" || $error_mv > [lindex $worst 1]} {
            set worst [list $folder $error_mv]
        }
    }
    if {$worst eq ""} {
        error "residue bench folder $bench holds no run"
    }
    return $worst
}

# the bench deck with its own .control section replaced and relative includes made absolute
proc plots::settling_deck {text folder data} {
    variable settling_stop
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {(?i)^\s*\.control\s*$}]
    set ends [lsearch -all -regexp $lines {(?i)^\s*\.endc\s*$}]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        error "the deck holds no single .control section"
    }
    set control [list .control "save v(outp) v(outn)" "tran 2n $settling_stop" \
        "let vd = v(outp) - v(outn)" "wrdata $data vd" .endc]
    set lines [lreplace $lines [lindex $starts 0] [lindex $ends 0] {*}$control]

    set deck {}
    foreach line $lines {
        set pattern {^\s*\.(include|lib)\s+("?)([^"\s]+)\2(.*)$}
        if {[regexp -nocase $pattern $line -> keyword quote path rest]} {
            if {[file pathtype $path] eq "relative"} {
                set path [file join $folder $path]
            }
            if {![file readable $path]} {
                error "included file $path is missing"
            }
            set line ".$keyword \"$path\"$rest"
        }
        lappend deck $line
    }
    return [join $deck \n]
}

# {time_ns vd_v error_mv} over one amplify phase; the final value is the first sample at its end
proc plots::settling_points {path start end} {
    set text [decks::read_text $path]
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} fields] || $fields != 2
            || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "$path line $line_number: expected time and value, got '$line'"
        }
        lappend samples $line
    }
    if {[llength $samples] == 0} {
        error "$path holds no sample"
    }

    set final ""
    foreach sample $samples {
        if {[lindex $sample 0] >= $end} {
            set final [lindex $sample 1]
            break
        }
    }
    if {$final eq ""} {
        error "$path stops at [lindex $samples end 0] s, before the amplify phase ends at $end s"
    }
    set points {}
    foreach sample $samples {
        lassign $sample time value
        if {$time >= $start && $time <= $end} {
            set error_mv [expr {($value - $final) * 1e3}]
            lappend points [list [expr {($time - $start) * 1e9}] $value $error_mv]
        }
    }
    if {[llength $points] < 2} {
        error "$path holds no samples in the amplify phase"
    }
    return $points
}

# the legends and titles say extracted, so a schematic run is refused
proc plots::require_extracted {cells} {
    if {![regexp -nocase -line {^\*\s*residue\M.*\mextracted\M} [decks::read_text $cells]]} {
        error "$cells does not hold the extracted residue stage"
    }
}

proc plots::write_rows {path rows} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    decks::write $path $text
}

# gnuplot into a work file first, so that a failed plot leaves no partial picture in place
proc plots::draw {work name commands out} {
    variable size
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set picture [file join $work $name.png]
    set script [file join $work $name.gp]
    file delete $picture
    decks::write $script "set terminal pngcairo size $size font \"sans,10\" noenhanced
set output \"$picture\"
$commands
unset output
"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no picture for $script"
    }
    file mkdir $out
    set target [file join $out $name.png]
    file rename -force $picture $target
    return $target
}

proc plots::model_spectrum {rigshape residue work out} {
    variable record_length
    variable blue
    lassign [worst_run [model_runs $rigshape]] folder sndr
    set record [spectrum::read_record [file join $folder model all.txt] $record_length]
    set data [file join $work model_spectrum.dat]
    write_rows $data [lmap point [spectrum_points $record] {
        list [expr {[lindex $point 0] / 1e3}] [format %.2f [lindex $point 1]]
    }]
    set band_khz [expr {$spectrum::band / 1e3}]
    set title "Model, -1 dBFS tone, worst run ([run_label $folder]): SNDR $sndr dB"
    draw $work model_spectrum "set title \"$title\"
set logscale x
set xrange \[1:500\]
set yrange \[*:0\]
set xlabel \"frequency (kHz)\"
set ylabel \"power (dBFS)\"
set grid
set arrow from $band_khz, graph 0 to $band_khz, graph 1 nohead dashtype 2 linecolor rgb \"black\"
set label \"band edge $band_khz kHz\" at $band_khz, graph 0.95 right offset -0.5, 0
plot \"$data\" using 1:2 with lines linecolor rgb \"$blue\" notitle" $out
}

proc plots::transfer {rigshape residue work out} {
    variable levels
    variable linearity_lsb
    variable blue
    variable red
    set errors [transfer_data $rigshape]
    require_extracted [file join $rigshape spec transfer_tt tt cells.spice]
    set data [file join $work transfer.dat]
    set rows {}
    foreach level $levels error [dict get $errors transistors] {
        lappend rows [list $level [format %.4f $error]]
    }
    write_rows $data $rows
    set plot "plot \"$data\" using 1:2 with linespoints pointtype 7 linecolor rgb \"$blue\" \\
    title \"transistors, extracted residue stage\""
    if {[dict exists $errors model]} {
        set model [file join $work transfer_model.dat]
        set rows {}
        foreach level $levels error [dict get $errors model] {
            lappend rows [list $level [format %.4f $error]]
        }
        write_rows $model $rows
        append plot ", \\
    \"$model\" using 1:2 with linespoints pointtype 6 linecolor rgb \"$red\" title \"model\""
    }
    set title "Transfer at tt, five DC levels: distance from the end-point line"
    draw $work transfer "set title \"$title\"
set xrange \[-1:1\]
set yrange \[-2.5:2.5\]
set xlabel \"input (FS)\"
set ylabel \"end-point error (10-bit LSB)\"
set grid
set key top right
set arrow from -1, $linearity_lsb to 1, $linearity_lsb nohead dashtype 2 linecolor rgb \"black\"
set arrow from -1, -$linearity_lsb to 1, -$linearity_lsb nohead dashtype 2 linecolor rgb \"black\"
set label \"limit +-[format %g $linearity_lsb] LSB\" at -0.95, $linearity_lsb offset 0, 0.7
$plot" $out
}

proc plots::residue_settling {rigshape residue work out} {
    variable tick
    variable amplify_start
    variable amplify_end
    variable bound_mv
    variable bound_ns
    variable blue
    variable red
    lassign [settling_corner $residue] folder
    set corner [file tail $folder]
    set source [decks::read_text [file join $folder run.sp]]
    require_extracted [file join $folder cells.spice]
    set condition $corner
    regexp {^\*\s*run at\s+([^\n]+)} $source -> condition

    # the run's .spiceinit holds the kit settings and must keep ngspice on one thread
    set init [file join $residue spice .spiceinit]
    set init_text [decks::read_text $init]
    if {![regexp {(?m)^\s*set\s+num_threads\s*=\s*1\s*$} $init_text]} {
        append init_text "\nset num_threads=1\n"
    }

    set folder_work [file join $work residue_$corner]
    file delete -force $folder_work
    file mkdir $folder_work
    decks::write [file join $folder_work .spiceinit] $init_text
    set data [file join $folder_work settling.txt]
    set deck [file join $folder_work settling.sp]
    decks::write $deck [settling_deck $source $folder $data]
    set log [file join $folder_work settling.log]
    set here [pwd]
    cd $folder_work
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck ($message); see $log"
    }
    # ngspice can exit 0 after an error in its control section, so the log is read as well
    if {[regexp -nocase -line {^\s*error\M.*$} [decks::read_text $log] line]} {
        error "ngspice: '$line' in $log"
    }

    set start [expr {$amplify_start * $tick}]
    set end [expr {$amplify_end * $tick}]
    set points [settling_points $data $start $end]
    set rows {}
    foreach point $points {
        lassign $point time value error
        # the distance is drawn on a log axis, so it is floored at 1 uV
        set distance [expr {max(abs($error), 1e-3)}]
        lappend rows [list [format %.4f $time] [format %.6f $value] [format %.5g $distance]]
    }
    set table [file join $work residue_settling.dat]
    write_rows $table $rows
    set length [format %g [expr {($end - $start) * 1e9}]]
    set title "Extracted residue stage at $condition: first amplify phase after the full-scale step"
    set label "[format %g $bound_mv] mV from [format %g $bound_ns] ns"
    draw $work residue_settling "set title \"$title\"
set xrange \[0:$length\]
set xlabel \"time from the start of amplify (ns)\"
set ylabel \"outp - outn (V)\"
set y2label \"distance from final value (mV)\"
set logscale y2
set y2range \[1e-3:1e3\]
set ytics nomirror
set y2tics
set grid
set key top right
set arrow from first $bound_ns, second $bound_mv to first $length, second $bound_mv nohead \\
    linewidth 2 linecolor rgb \"$red\"
set arrow from first $bound_ns, second 1e-3 to first $bound_ns, second $bound_mv nohead \\
    dashtype 2 linecolor rgb \"$red\"
set label \"$label\" at first $bound_ns, second [expr {$bound_mv * 2.5}] right offset -0.5, 0 \\
    textcolor rgb \"$red\"
plot \"$table\" using 1:2 axes x1y1 with lines linewidth 1.5 linecolor rgb \"$blue\" \\
    title \"outp - outn\", \\
    \"$table\" using 1:3 axes x1y2 with lines linecolor rgb \"$red\" \\
    title \"distance from final\"" $out
}

proc plots::main {arguments} {
    variable names
    variable root
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh scripts/plots.tcl RIGSHAPE_RUN RESIDUE_RUN OUT_FOLDER \[PLOT ...\]"
        puts stderr "plots: [join $names {, }]"
        exit 2
    }
    lassign $arguments rigshape residue out
    set chosen [lrange $arguments 3 end]
    if {[llength $chosen] == 0} {
        set chosen $names
    }
    foreach name $chosen {
        if {$name ni $names} {
            puts stderr "plots: unknown plot '$name' (known: [join $names {, }])"
            exit 2
        }
    }
    foreach folder [list $rigshape $residue] {
        if {![file isdirectory $folder]} {
            puts stderr "plots: run folder $folder is missing"
            exit 1
        }
    }
    set rigshape [file normalize $rigshape]
    set residue [file normalize $residue]
    set out [file normalize $out]
    set work [file join $root build plots]
    file mkdir $work

    # every plot is tried, and any that fails fails the whole run
    set failed 0
    foreach name $chosen {
        if {[catch {$name $rigshape $residue $work $out} result]} {
            puts stderr "plots: $name: $result"
            set failed 1
        } else {
            puts "wrote $result"
        }
    }
    exit $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
