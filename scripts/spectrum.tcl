# spectrum of a coherent data_out record and its figures in the signal band

package require math::fourier
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spectrum {
    variable rate 1e6
    variable band 62500.0
    # peak data_out code of a full-scale sine (0.8 V differential)
    variable full_scale_codes 8192.0
    # differential input volts for one data_out code (1.6 V over 16384 codes)
    variable volts_per_code [expr {1.6 / 16384}]
    variable harmonics {2 3 4 5 6 7 8 9}
}

proc spectrum::is_power_of_two {count} {
    expr {$count >= 1 && ($count & ($count - 1)) == 0}
}

# data_out of the last `count` conversions of a conversions file
proc spectrum::read_record {path count} {
    if {![string is integer -strict $count] || $count < 16 || ![is_power_of_two $count]} {
        error "record length $count is not a power of two of 16 or more"
    }
    set words [measure::read_conversions $path]
    set previous {}
    foreach word $words {
        set index [lindex $word 0]
        if {$previous ne "" && $index != $previous + 1} {
            error "record $path: conversion $index follows conversion $previous"
        }
        set previous $index
    }
    if {[llength $words] < $count} {
        error "record $path is truncated: [llength $words] conversions, $count needed"
    }
    set record {}
    foreach word [lrange $words end-[expr {$count - 1}] end] {
        lappend record [lindex $word 3]
    }
    return $record
}

# single-sided power of bins 0..N/2 in code^2, so that a sine of amplitude A puts A^2/2 in its bin
proc spectrum::power {record} {
    set count [llength $record]
    if {$count < 16 || ![is_power_of_two $count]} {
        error "record of $count samples: the length must be a power of two of 16 or more"
    }
    foreach sample $record {
        if {![string is double -strict $sample]} {
            error "record sample '$sample' is not a number"
        }
    }

    set transform [math::fourier::dft $record]
    set half [expr {$count / 2}]
    set scale [expr {2.0 / (double($count) * $count)}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        set value [expr {($real * $real + $imaginary * $imaginary) * $scale}]
        # dc and nyquist have no mirror image
        if {$bin == 0 || $bin == $half} {
            set value [expr {$value / 2.0}]
        }
        lappend powers $value
    }
    return $powers
}

# bins from dc to the band edge in a record of `count` samples
proc spectrum::band_bins {count} {
    variable rate
    variable band
    set bins [expr {$count * $band / $rate}]
    if {$bins < 2 || $bins != floor($bins)} {
        error "a record of $count samples holds no whole number of band bins"
    }
    return [expr {int($bins)}]
}

# bin of harmonic `order` of a tone in bin `signal`, folded into 0..N/2
proc spectrum::fold {signal order count} {
    set bin [expr {($signal * $order) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc spectrum::decibels {ratio} {
    if {$ratio <= 0.0} {
        error "a power ratio of $ratio has no decibel value"
    }
    return [expr {10.0 * log10($ratio)}]
}

# figures of the largest in-band tone against the rest of bins 1..band_bins
proc spectrum::figures {powers band_bins {volts_per_code ""}} {
    variable full_scale_codes
    variable harmonics
    if {$volts_per_code eq ""} {
        set volts_per_code $::spectrum::volts_per_code
    }
    set count [expr {2 * ([llength $powers] - 1)}]
    if {$band_bins < 2 || $band_bins > $count / 2} {
        error "band of $band_bins bins does not fit a spectrum of [llength $powers] bins"
    }

    # signal bin
    set signal 1
    for {set bin 2} {$bin <= $band_bins} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $signal]} {
            set signal $bin
        }
    }
    set signal_power [lindex $powers $signal]
    if {$signal_power <= 0.0} {
        error "the band holds no signal"
    }

    # noise and distortion in band
    set rest 0.0
    for {set bin 1} {$bin <= $band_bins} {incr bin} {
        if {$bin != $signal} {
            set rest [expr {$rest + [lindex $powers $bin]}]
        }
    }

    # Largest harmonic anywhere below nyquist. Out of band its bin also holds shaped quantisation
    # noise, so the figure there is an upper bound of the distortion.
    set harmonic_order 0
    set harmonic_power -1.0
    foreach order $harmonics {
        set bin [fold $signal $order $count]
        if {[lindex $powers $bin] > $harmonic_power} {
            set harmonic_power [lindex $powers $bin]
            set harmonic_order $order
        }
    }

    set full_scale_power [expr {$full_scale_codes * $full_scale_codes / 2.0}]
    return [dict create \
        signal_bin $signal \
        signal_dbfs [decibels [expr {$signal_power / $full_scale_power}]] \
        sndr_db [decibels [expr {$signal_power / $rest}]] \
        noise_v2 [expr {$rest * $volts_per_code * $volts_per_code}] \
        harmonic_dbc [decibels [expr {$harmonic_power / $signal_power}]] \
        harmonic_order $harmonic_order]
}

# figures of the last `count` conversions of a conversions file
proc spectrum::analyse {path count {volts_per_code ""}} {
    set powers [power [read_record $path $count]]
    return [figures $powers [band_bins $count] $volts_per_code]
}
