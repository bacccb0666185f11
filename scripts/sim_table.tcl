# Table of the adc bench's codes against their levels, for make sim
#
#   tclsh scripts/sim_table.tcl RUN_LOG ?LEVELS?

source [file join [file dirname [file normalize [info script]]] adc_post.tcl]

namespace eval sim_table {}

proc sim_table::table {codes levels} {
    lassign [adc_post::errors $codes $levels] errors worst
    set lines [list [format "%-10s %8s %6s %12s" conversion level code "error (LSB)"]]
    set index 0
    foreach code $codes level $levels error $errors {
        lappend lines [format "%-10d %8.2f %6d %12.2f" [incr index] $level $code $error]
    }
    lappend lines [format "worst error %.2f LSB" $worst]
    return [join $lines \n]
}

proc sim_table::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: sim_table.tcl RUN_LOG ?LEVELS?"
    }
    set levels_file [lindex $arguments 1]
    if {$levels_file eq ""} {
        set levels_file [file join [file dirname [info script]] .. tests cases adc_levels.spice]
    }
    set codes [adc_post::codes [adc_post::read_file [lindex $arguments 0]]]
    set levels [adc_post::levels [adc_post::read_file $levels_file]]
    puts [table $codes $levels]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sim_table::main $argv} message]} {
        puts stderr "sim_table: $message"
        exit 1
    }
}
