# adc bench: eight conversions of the whole core on transistors, and the model on the same levels

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]
source [file join $root scripts adc_post.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root scripts model_params.tcl]

proc fail {message} {
    puts stderr "adc: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# Another level file can stand in for the eight levels, for records away from the rows
set levels_file [file join $root tests cases adc_levels.spice]
if {[llength $argv] > 0} {
    set levels_file [file normalize [lindex $argv 0]]
}

if {[catch {
    set levels [adc_post::levels [deck::read_file $levels_file]]

    # Transistors
    set body [deck::body [file join $root benches adc.sp] $root \
        [list [file join $root tests cases adc_levels.spice] $levels_file]]
    if {$levels_file ne [file join $root tests cases adc_levels.spice]
            && ![string match "*from [file tail $levels_file]*" $body]} {
        error "the deck did not take $levels_file"
    }
    set deck "noosar adc: whole core on transistors with sar_ctrl in d_cosim\n"
    append deck ".include \"$env(SIGNOFF_HEADER)\"\n.include \"[deck::kit]\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    append deck [deck::cosim $body $folder $root]
    set output [deck::run $folder adc $deck]
    dict for {name value} [deck::values $output] {
        puts "$name = $value"
    }
    foreach line [split $output \n] {
        if {[string match "timing fault:*" $line]} {
            puts $line
        }
    }
    set codes [adc_post::codes $output]
    lassign [adc_post::errors $codes $levels] errors worst
    set index 0
    foreach error $errors {
        puts [format "error_level%d = %.2f" [incr index] $error]
    }
    puts [format "code_error_lsb = %.2f" $worst]

    # Model on the same levels with this corner's block figures
    # Devices are silent in a transient, so the model that is held to the transistors runs
    # without its comparator and kT/C noise. The run with noise is printed beside it.
    set params [model_params::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    dict for {name value} $params {
        puts [format "%s = %.6g" $name $value]
    }
    set quiet [dict merge $params {noise 0 ktc_sample 0 ktc_share 0}]
    set model_codes [model_run::convert $folder $root eight $levels $quiet 1 $seed 1]
    set noisy_codes [model_run::convert $folder $root noisy $levels $params 1 $seed]
    set index 0
    foreach code $model_codes noisy $noisy_codes {
        incr index
        puts "model_code$index = $code"
        puts "model_noisy_code$index = $noisy"
    }
    puts "model_error_lsb = [model_run::worst_difference $model_codes $codes]"
    puts "model_noisy_error_lsb = [model_run::worst_difference $noisy_codes $codes]"

    # Codes against the ideal loop, for the mismatch record
    set ideal_codes [model_run::convert $folder $root ideal $levels {} 1 $seed]
    lassign [adc_post::shift_spread $codes $ideal_codes] shift spread
    puts [format "code_shift_lsb = %.3f" $shift]
    puts [format "code_spread_lsb = %.3f" $spread]
} message]} {
    fail $message
}
