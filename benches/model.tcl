# model bench: in-band SNDR of the real-number model with this corner's block parameters

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts model_run.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# A record can scale the MIM mismatch of every block deck (--mim-matching, in %um)
switch -- [llength $argv] {
    0 {}
    2 {
        if {[lindex $argv 0] ne "--mim-matching"} {
            fail "unknown option [lindex $argv 0]"
        }
        set model_params::mim_matching [lindex $argv 1]
    }
    default {
        fail "usage: model.tcl ?--mim-matching PCT_UM?"
    }
}

# Record: -1 dBFS on bin 17 of 8192 conversions at 500 kS/s (1037.6 Hz), 25 kHz band.
# Bin 17 is prime to 8192, so every conversion lands on its own phase.
set count 8192
set rate 500e3
set signal_bin 17
set band 25e3
set amplitude [expr {512 * pow(10, -1 / 20.0)}]
set seed 1

# Block parameters
if {[catch {model_params::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) compared} params]} {
    fail $params
}
foreach name {gamma a b g coupling leak offset noise ktc_sample ktc_share dac_offset
        w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vref} {
    if {![dict exists $params $name]} {
        fail "no value for $name"
    }
    puts [format "%s = %.6g" $name [dict get $params $name]]
}

# The array bench's weights beside the stepped ones that the model takes
foreach suffix {array delta_lsb} {
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        set name w${bit}_$suffix
        if {![dict exists $compared $name]} {
            fail "no value for $name"
        }
        puts [format "%s = %.6g" $name [dict get $compared $name]]
    }
}
if {$model_params::mim_matching ne ""} {
    puts "mim_matching_pct_um = $model_params::mim_matching"
}

# Levels in LSB, code 512 at zero input
set pi [expr {acos(-1)}]
set levels {}
for {set n 0} {$n < $count} {incr n} {
    lappend levels [format %.6f [expr {512 + $amplitude * sin(2 * $pi * $signal_bin * $n / $count)}]]
}

# Shaping on, then off
foreach enable {1 0} {
    if {[catch {model_run::convert $folder $root sine_ns$enable $levels $params $enable $seed} codes]} {
        fail $codes
    }
    if {[catch {spectrum::analyse $codes $rate $signal_bin $band} result($enable)]} {
        fail $result($enable)
    }
}

puts [format "sndr_db = %.2f" [dict get $result(1) sndr_db]]
puts [format "snr_db = %.2f" [dict get $result(1) snr_db]]
puts [format "sndr_plain_db = %.2f" [dict get $result(0) sndr_db]]
puts [format "snr_plain_db = %.2f" [dict get $result(0) snr_db]]
puts [format "ns_gain_db = %.2f" [expr {[dict get $result(1) snr_db] - [dict get $result(0) snr_db]}]]
