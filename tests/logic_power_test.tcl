# Tests of scripts/logic_power.tcl that need no simulation
#   tclsh tests/logic_power_test.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source $here/../scripts/logic_power.tcl

# Source level of the decision PWL at a time, read back from the deck
proc decision_level {deck time} {
    regexp {vdecision decision_source 0 pwl\(([^)]*)\)} $deck -> points
    set level ""
    foreach {at value} [string map {n ""} $points] {
        if {$at <= $time * 1e9} {
            set level $value
        }
    }
    return $level
}

# Start of cycle 0 in seconds, read back from the deck's average window
proc cycle_zero {deck} {
    regexp {avg i\(vlogic\) from=([0-9.]+)n} $deck -> from
    return [expr {($from + 1) * 1e-9}]
}

test pattern-replayed {each decision is held, inverted, from its falling edge to the next} -body {
    set deck [logic_power::deck /tmp/none.spice 1100000001]
    set start [cycle_zero $deck]
    set levels {}
    foreach cycle {4 5 6 12 13} {
        # middle of the second half of the cycle, then early in the next cycle
        lappend levels [decision_level $deck [expr {$start + 125e-9 * $cycle + 95e-9}]]
        lappend levels [decision_level $deck [expr {$start + 125e-9 * (1 + $cycle) + 30e-9}]]
    }
    set levels
} -result {0 0 0 0 vdd vdd vdd vdd 0 0}

test pattern-order {swapping the pattern swaps the first and last decisions} -body {
    set deck [logic_power::deck /tmp/none.spice 0000000001]
    set start [cycle_zero $deck]
    list [decision_level $deck [expr {$start + 125e-9 * 4 + 95e-9}]] \
        [decision_level $deck [expr {$start + 125e-9 * 13 + 95e-9}]]
} -result {vdd 0}

test clock-and-window {cycle 0 is the third rising edge and the average spans 16 cycles} -body {
    set deck [logic_power::deck /tmp/none.spice 1010110010]
    regexp {pulse\(0 \{vdd\} ([0-9.]+)n 1n 1n [0-9.]+n 125.000n\)} $deck -> delay
    regexp {avg i\(vlogic\) from=([0-9.]+)n to=([0-9.]+)n} $deck -> from to
    list [expr {$delay + 0.5}] [expr {$from + 1}] [expr {$to - $from}]
} -result {125.0 375.0 2000.0}

test release {en and rst_n rise together half a cycle before the first rising edge} -body {
    set deck [logic_power::deck /tmp/none.spice 1010110010]
    regexp {vrst rst_source 0 pwl\(0 0 ([0-9.]+)n 0 ([0-9.]+)n \{vdd\}\)} $deck -> rst_low rst_high
    regexp {ven en_source 0 pwl\(0 0 ([0-9.]+)n 0 ([0-9.]+)n \{vdd\}\)} $deck -> en_low en_high
    list $rst_low $rst_high $en_low $en_high
} -result {62.500 63.500 62.500 63.500}

test garbled-pattern {a pattern that is not ten decisions fails} -body {
    logic_power::run /tmp/logic_power_test /tmp/none.spice 10101
} -returnCodes error -match glob -result {*ten decisions*}

test missing-header {a missing header fails} -body {
    logic_power::run /tmp/logic_power_test /tmp/no_such_header.spice 1010110010
} -returnCodes error -match glob -result {*no header*}

cleanupTests
