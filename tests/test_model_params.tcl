# Tests of the MIM matching line that the model bench's record adds to its block decks
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]

# deck::kit only names the kit's cell netlist, which these tests never read
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc header {models} {
    return [makeFile "* typical\n.param MC_MM_SWITCH=1\n.include $models\n.param vdd=1.8\n" header.spice]
}

test known-answer {2.8 %um is 0.028 for sw_mm_cmim} -body {
    model_params::mim_line [header [file join $root tests cases mim_models_capacitors.spice]] 2.8
} -result {.param sw_mm_cmim = 0.028}

test kit-figure {the kit's own 0.47 %um is 0.0047} -body {
    model_params::mim_line [header [file join $root tests cases mim_models_capacitors.spice]] 0.47
} -result {.param sw_mm_cmim = 0.0047}

test deck-line {a block deck takes the line right after the header} -setup {
    set model_params::mim_matching 2.8
} -body {
    set text [model_params::deck "title" [header [file join $root tests cases mim_models_capacitors.spice]] \
        /netlist.spice benches/droop.sp]
    lrange [split $text \n] 1 2
} -cleanup {
    set model_params::mim_matching {}
} -match glob -result {{.include "*header.spice"} {.param sw_mm_cmim = 0.028}}

test deck-untouched {without a matching constant the deck has no such line} -body {
    string match "*sw_mm_cmim*" [model_params::deck "title" \
        [header [file join $root tests cases mim_models_capacitors.spice]] /netlist.spice benches/droop.sp]
} -result 0

# missing or garbled input
test other-constant {a MIM model without sw_mm_cmim fails} -body {
    model_params::mim_line [header [file join $root tests cases mim_models_other.spice]] 2.8
} -returnCodes error -match glob -result {the MIM model in * does not take its mismatch from sw_mm_cmim}

test no-models {a header without the capacitor models fails} -body {
    model_params::mim_line [makeFile "* typical\n.param vdd=1.8\n" bare.spice] 2.8
} -returnCodes error -match glob -result {the MIM model in * does not take its mismatch from sw_mm_cmim}

test missing-models {a header whose capacitor models are missing fails} -body {
    model_params::mim_line [header /nonexistent/models_capacitors.spice] 2.8
} -returnCodes error -match glob -result {cannot read *}

test garbled-constant {a matching constant that is no number fails} -body {
    model_params::mim_line [header [file join $root tests cases mim_models_capacitors.spice]] 2.8x
} -returnCodes error -result {MIM matching constant must be a positive number in %um, got '2.8x'}

test negative-constant {a negative matching constant fails} -body {
    model_params::mim_line [header [file join $root tests cases mim_models_capacitors.spice]] -2.8
} -returnCodes error -result {MIM matching constant must be a positive number in %um, got '-2.8'}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
