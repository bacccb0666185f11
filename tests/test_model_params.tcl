# Tests of the model bench's MIM matching line and of its search for the preamp's loads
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

# Preamp loads, as written in the schematic and as the extraction renumbers them
set schematic_preamp {
.subckt preamp inp inn nsp nsn outp outn en_b vdd vss
xrbias bias_top bias vss sky130_fd_pr__res_high_po w=0.35 l=430
xloadp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=112
xloadn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=112
.ends preamp
}
set extracted_preamp {
.subckt latch inp inn clk q qb vdd vss
X1 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=5
.ends latch
.subckt preamp inp inn nsp nsn outp outn en_b vdd vss
X20 outn vdd vss sky130_fd_pr__res_high_po_0p35
+ l=111.985
X8 vdd vdd vss sky130_fd_pr__res_high_po_0p35 l=12.24
X5 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=111.985
C3 outp outn 4.35f
.ends
}

test loads-schematic {the schematic's loads keep their names} -body {
    model_params::load_paths $schematic_preamp
} -result {xloadp xloadn}

test loads-extracted {renumbered loads in either order, wrapped by the kit's fixed-width model} -body {
    model_params::load_paths $extracted_preamp
} -result {x5.x0 x20.x0}

test loads-no-preamp {cells without a preamp fail} -body {
    model_params::load_paths [string map {preamp amp} $schematic_preamp]
} -returnCodes error -match glob -result {*no preamp*}

test loads-missing {a preamp with one load missing fails} -body {
    model_params::load_paths [string map {{xloadn vdd outn} {xloadn vdd other}} $schematic_preamp]
} -returnCodes error -match glob -result {*to outn*found 0*}

test loads-doubled {two loads on one output fail} -body {
    model_params::load_paths [string map {{xloadn vdd outn} {xloadn vdd outp}} $schematic_preamp]
} -returnCodes error -match glob -result {*to outp*found 2*}

test loads-other-model {a load of another resistor model fails} -body {
    model_params::load_paths [string map {{outn vss sky130_fd_pr__res_high_po} {outn vss sky130_fd_pr__res_high_poly}} $schematic_preamp]
} -returnCodes error -match glob -result {*outn*no known noise source*}

# Bit weights from the weights bench's steps
# One LSB at top is 2 mV here, so ideal steps are 2^k of it.
proc ideal_steps {} {
    set steps [dict create]
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict set steps step$bit [expr {2e-3 * (1 << $bit)}]
    }
    return $steps
}

proc rounded {weights} {
    set result {}
    dict for {name value} $weights {
        lappend result $name [format %.4f $value]
    }
    return $result
}

test weights-ideal {binary steps give binary weights that sum to 1024 with the termination} -body {
    rounded [model_params::step_weights [ideal_steps]]
} -result {w9 512.0000 w8 256.0000 w7 128.0000 w6 64.0000 w5 32.0000 w4 16.0000 w3 8.0000 w2 4.0000 w1 2.0000 w0 1.0000}

test weights-scale {the weights do not depend on the top's attenuation} -body {
    set steps [dict map {name step} [ideal_steps] {expr {0.87 * $step}}]
    rounded [model_params::step_weights $steps]
} -result {w9 512.0000 w8 256.0000 w7 128.0000 w6 64.0000 w5 32.0000 w4 16.0000 w3 8.0000 w2 4.0000 w1 2.0000 w0 1.0000}

# A bit 6 of twice its size takes its share of the 1024 from every other bit.
test weights-doubled {a doubled bit 6 is plain in its weight} -body {
    set steps [ideal_steps]
    dict set steps step6 [expr {2 * [dict get $steps step6]}]
    rounded [model_params::step_weights $steps]
} -result {w9 481.8824 w8 240.9412 w7 120.4706 w6 120.4706 w5 30.1176 w4 15.0588 w3 7.5294 w2 3.7647 w1 1.8824 w0 0.9412}

# Bit 0 also stands for the termination, so its error counts twice in the sum.
test weights-doubled-lsb {a doubled bit 0 doubles its weight} -body {
    set steps [ideal_steps]
    dict set steps step0 [expr {2 * [dict get $steps step0]}]
    format %.4f [dict get [model_params::step_weights $steps] w0]
} -result 1.9961

test weights-small {a step 0.1 LSB short shows in its weight} -body {
    set steps [ideal_steps]
    dict set steps step7 [expr {[dict get $steps step7] - 0.2e-3}]
    format %.3f [expr {[dict get [model_params::step_weights $steps] w7] - 128}]
} -result -0.088

# missing, garbled and non-positive steps
test weights-swapped {bit 6 turned round fails} -body {
    set steps [ideal_steps]
    dict set steps step6 [expr {-[dict get $steps step6]}]
    model_params::step_weights $steps
} -returnCodes error -result {the step of bit 6 is not positive: -0.128}

test weights-zero {a bit that did not move fails} -body {
    set steps [ideal_steps]
    dict set steps step3 0.0
    model_params::step_weights $steps
} -returnCodes error -result {the step of bit 3 is not positive: 0.0}

test weights-missing {a missing bit fails} -body {
    model_params::step_weights [dict remove [ideal_steps] step2]
} -returnCodes error -result {no step of bit 2}

test weights-garbled {a step that is no number fails} -body {
    set steps [ideal_steps]
    dict set steps step9 1.02x
    model_params::step_weights $steps
} -returnCodes error -result {the step of bit 9 is not a number: '1.02x'}

test weights-empty {no steps at all fails} -body {
    model_params::step_weights {}
} -returnCodes error -result {no step of bit 9}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
