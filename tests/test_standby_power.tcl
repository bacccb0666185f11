# Tests of the standby bench's power arithmetic
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts standby_power.tcl]

proc log_of {currents} {
    set text ""
    foreach {supply current level} $currents {
        append text "${supply}_current = $current\n${supply}_level = $level\n"
    }
    return $text
}

set known [log_of {vdd -2e-9 1.8 vref 1e-10 1.2 vcm -5e-11 0.9 logic -3e-9 1.8}]

test known-total {parts and total of a known log} -body {
    set parts [standby_power::parts [standby_power::values $known]]
    format "%.5f %.5f %.5f" [dict get $parts analog_uw] [dict get $parts logic_uw] [dict get $parts total_uw]
} -result {0.00377 0.00540 0.00916}

test sinking-supply {a supply that sinks current adds to the total} -body {
    set parts [standby_power::parts [standby_power::values [log_of {vdd -1e-6 1.0 vref 1e-6 1.0 vcm 0 0.9 logic 0 1.8}]]]
    format "%.3f" [dict get $parts total_uw]
} -result 2.000

test level-counts {the supply level scales its power} -body {
    set low [standby_power::parts [standby_power::values [log_of {vdd -1e-6 1.0 vref 0 1.2 vcm 0 0.9 logic -1e-6 1.0}]]]
    set high [standby_power::parts [standby_power::values [log_of {vdd -1e-6 2.0 vref 0 1.2 vcm 0 0.9 logic -1e-6 1.0}]]]
    format "%.3f %.3f" [dict get $low vdd_uw] [dict get $high vdd_uw]
} -result {1.000 2.000}

test missing-supply {a log without the logic current fails} -body {
    standby_power::parts [standby_power::values [log_of {vdd -1e-9 1.8 vref 0 1.2 vcm 0 0.9}]]
} -returnCodes error -match glob -result {no logic_current*}

test garbled-value {a value that is not a number is not read} -body {
    standby_power::parts [standby_power::values "vdd_current = 2e-9x\nvdd_level = 1.8\n[log_of {vref 0 1.2 vcm 0 0.9 logic 0 1.8}]"]
} -returnCodes error -match glob -result {no vdd_current*}

test empty-log {an empty log fails} -body {
    standby_power::parts [standby_power::values ""]
} -returnCodes error -match glob -result {no *}

cleanupTests
