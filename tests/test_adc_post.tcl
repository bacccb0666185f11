# Tests of the adc bench's code-error measurement
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_post.tcl]

proc run_post {args} {
    set channel [open |[list [info nameofexecutable] [file join $::root scripts adc_post.tcl] {*}$args 2>@1]]
    set output [read $channel]
    set failed [catch {close $channel}]
    return [list $failed [string trim $output]]
}

# known answer, with signs
test known-answer {errors and worst of a logged run} -body {
    run_post [file join $root tests cases adc_post_run.log] [file join $root tests cases adc_post_levels.spice]
} -result {0 {error_level1 = -0.10
error_level2 = -0.70
code_error_lsb = 0.70}}

test worst-first {the worst is found when it comes first} -body {
    lindex [adc_post::errors {510 300} {511.5 299.7}] 1
} -result 1.5

test worst-last {the worst is found when it comes last} -body {
    lindex [adc_post::errors {300 510} {299.7 511.5}] 1
} -result 1.5

test positive-error {a code above its level counts as much as one below} -body {
    lindex [adc_post::errors {514 100} {512.0 100.0}] 1
} -result 2.0

# missing or garbled input
test missing-log {a missing run log fails} -body {
    lindex [run_post /nonexistent/run.log] 0
} -result 1

test missing-code {a gap in the codes fails} -body {
    adc_post::codes "code1 = 12\ncode3 = 14\n"
} -returnCodes error -result {code2 missing}

test garbled-code {a code that is no integer fails} -body {
    adc_post::codes "code1 = 12.5\n"
} -returnCodes error -match glob -result {code1 is not a 10-bit code*}

test empty-code {an empty code fails} -body {
    adc_post::codes "code1 = \n"
} -returnCodes error -match glob -result {code1 is not a 10-bit code*}

test no-codes {a log without codes fails} -body {
    adc_post::codes "topl_min_v = 0.1\n"
} -returnCodes error -result {no code found}

test count-mismatch {fewer codes than levels fails} -body {
    adc_post::errors {1 2} {1 2 3}
} -returnCodes error -result {2 codes for 3 levels}

test garbled-level {a level that is no number fails} -body {
    adc_post::levels ".param level1 = abc\n"
} -returnCodes error -result {level1 is not a number: abc}

test bench-levels {the bench's own levels file reads as eight levels} -body {
    llength [adc_post::levels [adc_post::read_file [file join $root tests cases adc_levels.spice]]]
} -result 8

set failed $tcltest::numTests(Failed)
# shift and spread against reference codes
test split-shift {a common shift of two codes is the shift, with no spread} -body {
    adc_post::shift_spread {102 302 502} {100 300 500}
} -result {2.0 0.0}

test split-sign {codes below the reference give a negative shift} -body {
    adc_post::shift_spread {99 299} {100 300}
} -result {-1.0 0.0}

test split-spread-first {the spread is found when the odd code comes first} -body {
    adc_post::shift_spread {104 300 300 300} {100 300 300 300}
} -result {1.0 3.0}

test split-spread-last {the spread is found when the odd code comes last} -body {
    adc_post::shift_spread {300 300 300 96} {300 300 300 100}
} -result {-1.0 3.0}

test split-lengths {unequal lists fail} -body {
    adc_post::shift_spread {1 2} {1}
} -returnCodes error -match glob -result {2 codes against 1*}

cleanupTests
exit [expr {$failed > 0}]
