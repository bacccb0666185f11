# Tests of the make sim table
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sim_table.tcl]

proc run_table {args} {
    set channel [open |[list [info nameofexecutable] [file join $::root scripts sim_table.tcl] {*}$args 2>@1]]
    set output [read $channel]
    set failed [catch {close $channel}]
    return [list $failed [string trim $output]]
}

# known answer from a logged run, model codes left out
test known-answer {levels, codes, signed errors and the worst} -body {
    run_table [file join $root tests cases sim_table_run.log] [file join $root tests cases sim_table_levels.spice]
} -result {0 {conversion    level   code  error (LSB)
1            998.10    998        -0.10
2             25.70     27         1.30
3            700.45    700        -0.45
worst error 1.30 LSB}}

test worst-first {the worst is found when it comes first} -body {
    lindex [split [sim_table::table {514 100} {512.0 100.5}] \n] end
} -result {worst error 2.00 LSB}

test worst-last {the worst is found when it comes last} -body {
    lindex [split [sim_table::table {100 514} {100.5 512.0}] \n] end
} -result {worst error 2.00 LSB}

# missing or garbled input
test missing-log {a missing run log fails} -body {
    lindex [run_table /nonexistent/command.log] 0
} -result 1

test no-arguments {no run log given fails} -body {
    lindex [run_table] 0
} -result 1

test garbled-code {a code that is no integer fails} -body {
    set path [makeFile "code1 = 99x\n" garbled.log]
    run_table $path [file join $root tests cases sim_table_levels.spice]
} -result {1 {sim_table: code1 is not a 10-bit code: '99x'}}

test short-run {fewer codes than levels fails} -body {
    set path [makeFile "code1 = 998\ncode2 = 25\n" short.log]
    run_table $path [file join $root tests cases sim_table_levels.spice]
} -result {1 {sim_table: 2 codes for 3 levels}}

test missing-levels {a missing level file fails} -body {
    lindex [run_table [file join $root tests cases sim_table_run.log] /nonexistent/levels.spice] 0
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
