# Tests of the model runs and the agreement figure
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_run.tcl]
set folder [makeDirectory model_run]

test plain-known {ideal model, shaping off, gives floor(level)} -body {
    model_run::convert $folder $root plain {100.5 1000.2 3.7 511.99 512.0} {} 0 1
} -result {100 1000 3 511 512}

test shaped-span {ideal model, shaping on, stays within the shaped quantizer's span} -body {
    set levels {998.1 25.7 700.45 300.85 512.3 880.6 140.2 420.95}
    set codes [model_run::convert $folder $root shaped $levels {a 0.5 b 0.5 g 1.0} 1 1]
    set outside 0
    foreach code $codes level $levels {
        if {$code - $level < -1.5 || $code - $level > 0.5} {
            incr outside
        }
    }
    list $outside [expr {$codes ne {998 25 700 300 512 880 140 420}}]
} -result {0 1}

test gain-moves-codes {a weight moves the codes, so parameters reach the model} -body {
    model_run::convert $folder $root heavy {600.5} {w9 520.0} 0 1
} -result 592

test worst-first {the worst difference is found first} -body {
    model_run::worst_difference {10 20 30} {12 20 31}
} -result 2

test worst-last {the worst difference is found last} -body {
    model_run::worst_difference {10 20 30} {11 20 27}
} -result 3

test worst-lengths {unequal code lists fail} -body {
    model_run::worst_difference {10 20} {10}
} -returnCodes error -match glob -result {2 model codes against 1*}

test no-levels {no levels fail} -body {
    model_run::convert $folder $root none {} {} 0 1
} -returnCodes error -result {no levels to convert}

test bad-parameter {a garbled parameter value fails the run} -body {
    model_run::convert $folder $root garbled {100.5} {a nonsense} 1 1
} -returnCodes error -result {model parameter a is not a number: 'nonsense'}

cleanupTests
