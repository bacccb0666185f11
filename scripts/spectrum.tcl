# In-band SNDR and SNR of a code record with a coherent sine
#
#   tclsh scripts/spectrum.tcl CODES COUNT RATE BIN BAND

package require math::fourier

namespace eval spectrum {}

# One integer code 0..1023 a line, exactly count of them
proc spectrum::read_codes {path count} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        error "$path holds no code"
    }
    set codes {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            error "line $number of $path is not a 10-bit code: '$line'"
        }
        lappend codes $line
    }
    if {[llength $codes] != $count} {
        error "$path holds [llength $codes] codes, not $count"
    }
    return $codes
}

# Power in each bin from 0 to N/2, rectangular window
proc spectrum::bins {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred [lmap sample $samples {expr {$sample - $mean}}]
    set powers {}
    foreach value [lrange [math::fourier::dft $centred] 0 [expr {$count / 2}]] {
        lassign $value real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

# Every bin from 1 to the band edge except the signal counts as noise and distortion.
# The band's last bin is the highest whose frequency is at most band_hz.
proc spectrum::analyse {samples rate signal_bin band_hz} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "record of $count samples is not a power of two"
    }
    set last [expr {int(floor($band_hz * $count / double($rate) + 1e-9))}]
    if {$last >= $count / 2} {
        error "band edge $band_hz Hz is at or above Nyquist"
    }
    if {![string is integer -strict $signal_bin] || $signal_bin < 1 || $signal_bin > $last} {
        error "signal bin $signal_bin is not inside bins 1 to $last"
    }

    set powers [bins $samples]
    set signal [lindex $powers $signal_bin]
    set harmonics {}
    for {set order 2} {$order * $signal_bin <= $last} {incr order} {
        lappend harmonics [expr {$order * $signal_bin}]
    }
    set noise_distortion 0.0
    set noise 0.0
    for {set bin 1} {$bin <= $last} {incr bin} {
        if {$bin == $signal_bin} {
            continue
        }
        set power [lindex $powers $bin]
        set noise_distortion [expr {$noise_distortion + $power}]
        if {$bin ni $harmonics} {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0.0 || $noise <= 0.0} {
        error "no signal or no noise in band (signal $signal, noise $noise)"
    }
    return [dict create \
        sndr_db [expr {10 * log10($signal / $noise_distortion)}] \
        snr_db [expr {10 * log10($signal / $noise)}] \
        last_bin $last \
        harmonics [llength $harmonics]]
}

proc spectrum::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: spectrum.tcl CODES COUNT RATE BIN BAND"
    }
    lassign $arguments path count rate signal_bin band_hz
    set result [analyse [read_codes $path $count] $rate $signal_bin $band_hz]
    puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
    puts [format "snr_db = %.2f" [dict get $result snr_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
