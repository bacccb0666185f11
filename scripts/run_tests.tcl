# Runs each tcltest script in its own tclsh and closes with one count line
set passed 0
set failed 0
foreach script $argv {
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> total good bad]} {
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            puts "FAILED $script: exit status without a failed test"
            incr failed
        }
    } else {
        puts "FAILED $script: no tcltest summary"
        incr failed
    }
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
