package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1.0)}]
# -1 dBFS in data_out codes
set amplitude [expr {8192.0 * 10 ** (-1 / 20.0)}]

proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}
}

# sum of tones {bin amplitude ...} over `count` samples, plus white noise of rms `sigma`
proc synthetic {count tones {sigma 0.0} {seed 1}} {
    expr {srand($seed)}
    set record {}
    for {set index 0} {$index < $count} {incr index} {
        set value 0.0
        foreach {bin size} $tones {
            set value [expr {$value + $size * sin(2.0 * $::pi * $bin * $index / $count)}]
        }
        if {$sigma > 0.0} {
            set value [expr {$value + $sigma * [gaussian]}]
        }
        lappend record $value
    }
    return $record
}

proc figure {record name} {
    set powers [spectrum::power $record]
    dict get [spectrum::figures $powers [spectrum::band_bins [llength $record]]] $name
}

proc write_conversions {name words} {
    set lines {}
    set index 0
    foreach word $words {
        lappend lines "$index 0 0 $word"
        incr index
    }
    makeFile [join $lines \n] $name
}

# scaling and bins

test power-sine "a sine of amplitude A puts A^2/2 in its bin, dc its square" -body {
    set record {}
    for {set index 0} {$index < 64} {incr index} {
        lappend record [expr {7 + 100 * sin(2 * $pi * 5 * $index / 64) + 30 * cos(2 * $pi * 9 * $index / 64)}]
    }
    set powers [spectrum::power $record]
    list [llength $powers] [format %.6f [lindex $powers 0]] [format %.6f [lindex $powers 5]] \
        [format %.6f [lindex $powers 9]] [format %.6f [lindex $powers 6]]
} -result {33 49.000000 5000.000000 450.000000 0.000000}

test power-parseval "the bins add up to the mean square" -body {
    set record [synthetic 256 {} 10.0 3]
    set square 0.0
    foreach sample $record {
        set square [expr {$square + $sample * $sample}]
    }
    set total [tcl::mathop::+ {*}[spectrum::power $record]]
    expr {abs($total / ($square / 256) - 1) < 1e-9}
} -result 1

test power-direct "bins agree with a direct transform" -body {
    set record [synthetic 32 {3 1.0} 1.0 5]
    set powers [spectrum::power $record]
    set worst 0.0
    for {set bin 1} {$bin < 16} {incr bin} {
        set real 0.0
        set imaginary 0.0
        for {set index 0} {$index < 32} {incr index} {
            set angle [expr {2 * $pi * $bin * $index / 32}]
            set real [expr {$real + [lindex $record $index] * cos($angle)}]
            set imaginary [expr {$imaginary - [lindex $record $index] * sin($angle)}]
        }
        set direct [expr {2 * ($real * $real + $imaginary * $imaginary) / (32.0 * 32)}]
        set worst [expr {max($worst, abs($direct - [lindex $powers $bin]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test power-length "a record whose length is no power of two fails" -body {
    spectrum::power [synthetic 48 {3 1.0}]
} -returnCodes error -match glob -result "*power of two*"

test power-garbled "a sample that is no number fails" -body {
    spectrum::power [lreplace [synthetic 16 {1 1.0}] 4 4 x]
} -returnCodes error -match glob -result "*'x' is not a number"

test band-bins "62.5 kHz of 1 MS/s is 1024 bins of 16384" -body {
    list [spectrum::band_bins 16384] [spectrum::band_bins 256]
} -result {1024 16}

test band-uneven "a band that is no whole count of bins fails" -body {
    spectrum::band_bins 1000
} -returnCodes error -match glob -result "*no whole number*"

# figures against known answers

test sndr-white-noise "a -1 dBFS tone over white noise of known power" -body {
    set sigma 4.6
    set expected [expr {10 * log10(($amplitude ** 2 / 2) / (1023 * 2 * $sigma ** 2 / 16384))}]
    set record [synthetic 16384 [list 101 $amplitude] $sigma 7]
    set measured [figure $record sndr_db]
    expr {abs($measured - $expected) < 0.5 ? "ok" : "$measured against $expected"}
} -result ok

# The error of a plain quantiser repeats with the coherent tone and lands unevenly on the bins
# (+-0.5 dB from bin to bin), so half an LSB of dither is added, which makes the error power 4/12 LSB^2.
test sndr-ten-bits "a dithered -1 dBFS tone quantised to 10 bits" -body {
    set record {}
    foreach sample [synthetic 16384 [list 101 $amplitude] 8.0 11] {
        lappend record [expr {16 * round($sample / 16.0)}]
    }
    set expected [expr {6.02 * 10 + 1.76 - 1 + 10 * log10(8) - 10 * log10(4)}]
    set measured [figure $record sndr_db]
    expr {abs($measured - $expected) < 0.5 ? "ok" : "$measured against $expected"}
} -result ok

test signal-level "the tone reads -1 dBFS in bin 101" -body {
    set figures [spectrum::figures [spectrum::power [synthetic 16384 [list 101 $amplitude]]] 1024]
    list [dict get $figures signal_bin] [format %.3f [dict get $figures signal_dbfs]]
} -result {101 -1.000}

test tone-doubled "twice the amplitude over the same noise gains 6.02 dB" -body {
    set single [spectrum::figures [spectrum::power [synthetic 1024 [list 29 $amplitude] 150.0 7]] 64]
    set double [spectrum::figures [spectrum::power [synthetic 1024 [list 29 [expr {2 * $amplitude}]] 150.0 7]] 64]
    list [format %.2f [expr {[dict get $double sndr_db] - [dict get $single sndr_db]}]] \
        [format %.2f [expr {[dict get $double signal_dbfs] - [dict get $single signal_dbfs]}]] \
        [format %.6f [expr {[dict get $double noise_v2] / [dict get $single noise_v2]}]]
} -result {6.02 6.02 1.000000}

test second-tone "a -40 dBc tone in band is the whole noise" -body {
    set small [expr {$amplitude / 100}]
    set powers [spectrum::power [synthetic 1024 [list 29 $amplitude 50 $small 300 $amplitude]]]
    set figures [spectrum::figures $powers 64 1e-4]
    list [format %.3f [dict get $figures sndr_db]] \
        [format %.6f [expr {[dict get $figures noise_v2] / ($small ** 2 / 2 * 1e-8)}]]
} -result {40.000 1.000000}

test harmonic-folded "the ninth harmonic of bin 61 folds to bin 475" -body {
    set tones [list 61 $amplitude 183 [expr {$amplitude * 1e-3}] 475 [expr {$amplitude * 10 ** (-50 / 20.0)}]]
    set figures [spectrum::figures [spectrum::power [synthetic 1024 $tones]] 64]
    list [dict get $figures harmonic_order] [format %.2f [dict get $figures harmonic_dbc]]
} -result {9 -50.00}

test silent-band "a band with no signal fails" -body {
    spectrum::figures [spectrum::power [lrepeat 64 0.0]] 4
} -returnCodes error -match glob -result "*no signal*"

# records from conversions files

test record-last "the last conversions of a longer file are taken" -body {
    set words {}
    for {set index 0} {$index < 40} {incr index} {
        lappend words [expr {$index * 3 - 50}]
    }
    set record [spectrum::read_record [write_conversions long.txt $words] 32]
    list [llength $record] [lindex $record 0] [lindex $record end]
} -result {32 -26 67}

test record-analysed "a quantised tone read from a file" -body {
    set words [lrepeat 8 -8000]
    foreach sample [synthetic 256 [list 7 $amplitude]] {
        lappend words [expr {round($sample)}]
    }
    set figures [spectrum::analyse [write_conversions tone.txt $words] 256]
    list [dict get $figures signal_bin] [format %.2f [dict get $figures signal_dbfs]] \
        [expr {[dict get $figures sndr_db] > 80}]
} -result {7 -1.00 1}

test record-missing "a missing record fails" -body {
    spectrum::read_record [file join $cases no_such_record.txt] 16
} -returnCodes error -match glob -result "*is missing"

test record-short "a record shorter than asked fails" -body {
    spectrum::read_record [file join $cases conversions_good.txt] 16
} -returnCodes error -match glob -result "*is truncated: 6 conversions, 16 needed"

test record-cut "a record whose last line is cut short fails" -body {
    spectrum::read_record [file join $cases conversions_truncated.txt] 16
} -returnCodes error -match glob -result "*line 2: expected index d1 d2 data_out*"

test record-gap "a dropped conversion fails" -body {
    set path [makeFile "0 0 0 5\n1 0 0 6\n3 0 0 7\n" gap.txt]
    spectrum::read_record $path 16
} -returnCodes error -match glob -result "*conversion 3 follows conversion 1"

test record-length "a record length that is no power of two fails" -body {
    spectrum::read_record [file join $cases conversions_good.txt] 6
} -returnCodes error -match glob -result "*not a power of two*"

cleanupTests
