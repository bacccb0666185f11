# Tests of the in-band SNDR and SNR measurement
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]

# 1024 samples at 500 kS/s, so the 25 kHz band ends at bin 51 (24.90 kHz) and bin 52 is out
set count 1024
set rate 500e3
set band 25e3
set signal_bin 7

# tones as {bin amplitude} pairs on a unit sine at the signal bin, plus a DC level
proc record {tones {dc 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $::count} {incr n} {
        set value [expr {$dc + sin(2 * $pi * $::signal_bin * $n / $::count)}]
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $::count + 0.3 * $bin)}]
        }
        lappend samples $value
    }
    return $samples
}

proc measure {tones {dc 0.0}} {
    set result [spectrum::analyse [record $tones $dc] $::rate $::signal_bin $::band]
    return [list [format %.3f [dict get $result sndr_db]] [format %.3f [dict get $result snr_db]]]
}

# known answers
test one-tone {a tone 40 dB below the sine gives 40 dB} -body {
    measure {30 0.01}
} -result {40.000 40.000}

test two-tones {two tones add in power} -body {
    measure {30 0.01 40 0.01}
} -result {36.990 36.990}

test dc-excluded {a DC level does not count} -body {
    measure {30 0.01} 100.0
} -result {40.000 40.000}

test band-edge-in {a tone in the band's last bin counts} -body {
    measure {30 0.01 51 0.1}
} -result {19.957 19.957}

test band-edge-out {a tone in the first bin past the band does not count} -body {
    measure {30 0.01 52 0.1}
} -result {40.000 40.000}

test first-bin {a tone in bin 1 counts} -body {
    measure {1 0.01}
} -result {40.000 40.000}

test harmonic {an in-band harmonic counts in SNDR and not in SNR} -body {
    measure {30 0.01 21 0.1}
} -result {19.957 40.000}

test band-bins {the band ends at bin 51 with six in-band harmonics of bin 7} -body {
    set result [spectrum::analyse [record {30 0.01}] $rate $signal_bin $band]
    list [dict get $result last_bin] [dict get $result harmonics]
} -result {51 6}

# bad records and arguments
test signal-out-of-band {a signal bin past the band fails} -body {
    spectrum::analyse [record {30 0.01}] $rate 60 $band
} -returnCodes error -result {signal bin 60 is not inside bins 1 to 51}

test no-noise {a record with nothing but the sine fails} -body {
    spectrum::analyse [lrepeat 1024 0.5] $rate $signal_bin $band
} -returnCodes error -match glob -result {no signal or no noise in band*}

test odd-length {a record that is no power of two fails} -body {
    spectrum::analyse [lrange [record {30 0.01}] 0 999] $rate $signal_bin $band
} -returnCodes error -result {record of 1000 samples is not a power of two}

# code files
test missing-file {a missing code file fails} -body {
    spectrum::read_codes [file join $root tests cases no_such.codes] 4
} -returnCodes error -match glob -result {cannot read *no_such.codes}

test empty-file {an empty code file fails} -body {
    spectrum::read_codes [file join $root tests cases spectrum_empty.codes] 4
} -returnCodes error -match glob -result {*holds no code}

test garbled-file {a line that is no code fails} -body {
    spectrum::read_codes [file join $root tests cases spectrum_garbled.codes] 4
} -returnCodes error -match glob -result {line 3 of *spectrum_garbled.codes is not a 10-bit code: 'five hundred'}

test out-of-range {a code above 1023 fails} -body {
    spectrum::read_codes [file join $root tests cases spectrum_range.codes] 4
} -returnCodes error -match glob -result {line 2 of * is not a 10-bit code: '1024'}

test short-file {a file with fewer codes than asked fails} -body {
    spectrum::read_codes [file join $root tests cases spectrum_short.codes] 4
} -returnCodes error -match glob -result {*holds 3 codes, not 4}

test command-fails {the command exits non-zero on a garbled file} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts spectrum.tcl] \
        [file join $root tests cases spectrum_garbled.codes] 4 500e3 1 25e3 2>@1} output]
    list $status [string match {spectrum: line 3*} $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
