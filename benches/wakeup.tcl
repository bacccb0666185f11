# wakeup bench: adc_core and sar_ctrl from power-down to three conversions, codes against levels

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]
source [file join $root scripts adc_post.tcl]

proc fail {message} {
    puts stderr "wakeup: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set levels [adc_post::levels [deck::read_file [file join $root tests cases wakeup_levels.spice]]]
    set body [deck::body [file join $root benches wakeup.sp] $root]
    set deck "noosar wakeup: adc_core from power-down with sar_ctrl in d_cosim\n"
    append deck ".include \"$env(SIGNOFF_HEADER)\"\n.include \"[deck::kit]\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    append deck [deck::cosim $body $folder $root]
    set output [deck::run $folder wakeup $deck]
    set values [deck::values $output]
    foreach name {first_sample_ns bias_settle_ns bias_at_first_sample} {
        puts [format "%s = %.3f" $name [deck::value $values $name]]
    }
    set codes [adc_post::codes $output]
    lassign [adc_post::errors $codes $levels] errors worst
    set index 0
    foreach code $codes error $errors {
        incr index
        puts "code$index = $code"
        puts [format "error_level%d = %.2f" $index $error]
    }
    puts [format "code_error_lsb = %.2f" $worst]
} message]} {
    fail $message
}
