# Tests of the command benches' deck assembly and log reading
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]
set cases [file join $root tests cases deck]

test flatten-inlines {an include is inlined and $ROOT set} -body {
    set text [deck::body [file join $cases top.sp] /project]
    list [string match {*.param root_text = "/project/x"*} $text] [string match {*.param here = 1*} $text] \
        [string match {*deck test: top*} $text]
} -result {1 1 0}

test flatten-missing {an include of a missing file fails} -body {
    deck::flatten [file join $cases broken.sp] /project
} -returnCodes error -match glob -result {cannot read *nowhere.spice}

test values-known {name = number lines are read, others left} -body {
    deck::values "code1 = 998\ntiming fault: share overlaps\nshare_gain = 4.9955e-01\nlabel = text\n"
} -result {code1 998 share_gain 4.9955e-01}

test values-last {the last value of a name counts} -body {
    dict get [deck::values "a = 1\na = 2\n"] a
} -result 2

test value-missing {a missing value fails} -body {
    deck::value [deck::values "a = 1\n"] b
} -returnCodes error -result {no value of b}

test errors-caught {an ngspice error line fails} -body {
    deck::errors "Note: fine\nError: unknown subckt: x1\n" run
} -returnCodes error -match glob -result {'Error: unknown subckt: x1' in run.log}

test errors-timestep {a step failure fails} -body {
    deck::errors "doAnalyses: TRAN:  Timestep too small\n" run
} -returnCodes error -match glob -result {*Timestep too small*}

test errors-clean {a clean log passes} -body {
    deck::errors "Circuit: x\ncode1 = 3\n" run
} -result {}

test flatten-substitution {a substitution reaches an included file's text} -body {
    set text [deck::body [file join $cases top.sp] /project [list /project/x /elsewhere/y]]
    string match {*.param root_text = "/elsewhere/y"*} $text
} -result 1

test flatten-include-swap {a substitution can swap an include before it is read} -body {
    set text [deck::body [file join $cases top.sp] /project [list part.spice nowhere.spice]]
} -returnCodes error -match glob -result {cannot read *nowhere.spice}

cleanupTests
