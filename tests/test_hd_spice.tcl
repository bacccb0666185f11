# Tests of scripts/hd_spice.tcl
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases hd_spice]
set out [file join [tcltest::temporaryDirectory] hd_spice_test.spice]

proc convert {json} {
    global root cases out
    file delete $out
    exec [info nameofexecutable] [file join $root scripts hd_spice.tcl] \
        [file join $cases $json] [file join $cases kit.spice] $out tie 2>@1
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

test tie-open-output {the tie cell may leave LO open, which gets a node of its own} -body {
    set text [convert tie.json]
    list [regexp -line {^x1 vss vss vdd vdd one open_x1_LO sky130_fd_sc_hd__conb_1$} $text] \
        [regexp -line {^x2 a one vss vss vdd vdd y sky130_fd_sc_hd__nand2_1$} $text] \
        [regexp -line {^\.subckt tie a y vdd vss$} $text]
} -result {1 1 1}

test open-input {an open input of any other cell fails} -body {
    convert open_input.json
} -returnCodes error -match glob -result {*pin B of gate (sky130_fd_sc_hd__nand2_1) is not connected*}

cleanupTests
