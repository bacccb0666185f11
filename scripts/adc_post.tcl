# Code error of the adc bench: each conversion's code against its input level
#
#   tclsh scripts/adc_post.tcl ?RUN_LOG? ?LEVELS?
#
# RUN_LOG defaults to $SIGNOFF_DIR/run.log and LEVELS to tests/cases/adc_levels.spice.

namespace eval adc_post {}

proc adc_post::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# .param levelN = X lines, N from 1 up with no gap
proc adc_post::levels {text} {
    set levels {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.param\s+level(\d+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            if {![string is double -strict $value]} {
                error "level$index is not a number: $value"
            }
            dict set levels $index $value
        } elseif {[regexp -nocase {^\s*\.param\s+level} $line]} {
            error "unparsed level line: $line"
        }
    }
    return [in_order $levels level]
}

# codeN = X lines that the deck echoes, each integer code in 0 to 1023
proc adc_post::codes {text} {
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^code(\d+)\s*=\s*(.*?)\s*$} $line -> index value]} {
            if {![string is integer -strict $value] || $value < 0 || $value > 1023} {
                error "code$index is not a 10-bit code: '$value'"
            }
            if {[dict exists $codes $index]} {
                error "code$index is printed twice"
            }
            dict set codes $index $value
        }
    }
    return [in_order $codes code]
}

proc adc_post::in_order {values name} {
    set count [dict size $values]
    if {$count == 0} {
        error "no $name found"
    }
    set list {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "$name$index missing"
        }
        lappend list [dict get $values $index]
    }
    return $list
}

# errors of each conversion and the worst magnitude, in LSB
proc adc_post::errors {codes levels} {
    if {[llength $codes] != [llength $levels]} {
        error "[llength $codes] codes for [llength $levels] levels"
    }
    set errors {}
    set worst 0.0
    foreach code $codes level $levels {
        set error [expr {$code - $level}]
        lappend errors $error
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return [list $errors $worst]
}

# Common shift and spread of codes against reference codes of the same levels, in LSB
# A comparator offset moves every code alike, so the mean difference stands for it and the
# worst departure from that mean is the rest (DAC weights, coefficients).
proc adc_post::shift_spread {codes reference} {
    if {[llength $codes] != [llength $reference] || [llength $codes] == 0} {
        error "[llength $codes] codes against [llength $reference] reference codes"
    }
    set sum 0.0
    foreach code $codes other $reference {
        set sum [expr {$sum + $code - $other}]
    }
    set shift [expr {$sum / [llength $codes]}]
    set spread 0.0
    foreach code $codes other $reference {
        set departure [expr {abs($code - $other - $shift)}]
        if {$departure > $spread} {
            set spread $departure
        }
    }
    return [list $shift $spread]
}

proc adc_post::main {arguments} {
    set log [lindex $arguments 0]
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no run log given and SIGNOFF_DIR is not set"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    set levels_file [lindex $arguments 1]
    if {$levels_file eq ""} {
        set levels_file [file join [file dirname [info script]] .. tests cases adc_levels.spice]
    }
    set codes [codes [read_file $log]]
    set levels [levels [read_file $levels_file]]
    lassign [errors $codes $levels] errors worst
    set index 0
    foreach error $errors {
        puts [format "error_level%d = %.2f" [incr index] $error]
    }
    puts [format "code_error_lsb = %.2f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {adc_post::main $argv} message]} {
        puts stderr "adc_post: $message"
        exit 1
    }
}
