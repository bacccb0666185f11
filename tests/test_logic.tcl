# Tests of scripts/logic_log.tcl
#   tclsh tests/test_logic.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source $here/../scripts/logic_log.tcl

set finish "/work/benches/logic_tb.sv:371: \$finish called at 130437501 (1ps)"

test clean-log {a clean log counts zero} -body {
    logic_log::count "failures = 0\n$finish\n" failures FAIL
} -result 0

test failures-counted {failure lines and their count} -body {
    set log "FAIL 8437.501 ns: valid after 15 cycles\n"
    append log "FAIL 8562.501 ns: plain: 384.10 converts to 383, expected 384\n"
    append log "failures = 2\n$finish\n"
    logic_log::count $log failures FAIL
} -result 2

test unknown-outputs {the reset test's count} -body {
    set log "UNKNOWN 369.792 ns: data\[0\] is x right after rst_n fell\nunknown_outputs = 1\n$finish\n"
    logic_log::count $log unknown_outputs UNKNOWN
} -result 1

test leading-zero {a count with a leading zero is decimal} -body {
    set log [string repeat "FAIL 1.000 ns: timeout\n" 8]
    append log "failures = 08\n"
    logic_log::count $log failures FAIL
} -result 8

test missing-count {a log without its count line fails} -body {
    logic_log::count "FAIL 1.000 ns: timeout\n" failures FAIL
} -returnCodes error -match glob -result {*ended early*}

test empty-log {an empty log fails} -body {
    logic_log::count "" unknown_outputs UNKNOWN
} -returnCodes error -match glob -result {*ended early*}

test garbled-count {a count that is not a whole number fails} -body {
    lmap value {3x {} -1 1.5 nan} {
        catch {logic_log::count "failures = $value\n" failures FAIL} message
        string match {*garbled*} $message
    }
} -result {1 1 1 1 1}

test two-counts {two count lines fail} -body {
    logic_log::count "failures = 0\nfailures = 0\n" failures FAIL
} -returnCodes error -match glob -result {*2 'failures' lines*}

test count-disagrees {a count unlike the number of listed failures fails} -body {
    logic_log::count "FAIL 1.000 ns: timeout\nfailures = 0\n" failures FAIL
} -returnCodes error -match glob -result {*1 FAIL lines*}

test fatal-stop {a fatal stop in the log fails even with a count} -body {
    logic_log::count "failures = 0\nFATAL: model_run.sv:44: no +levels=FILE\n" failures FAIL
} -returnCodes error -match glob -result {*simulator error*}

cleanupTests
