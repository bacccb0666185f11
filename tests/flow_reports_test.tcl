# Tests of the flow's report readers
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# Worse of two slacks, both orders
test worse-second {the second slack is the worse} -body {
    flow_reports::worse 0.40 -0.15
} -result -0.15

test worse-first {the first slack is the worse} -body {
    flow_reports::worse -0.15 0.40
} -result -0.15

test worse-garbled {a slack that is not a number fails} -body {
    flow_reports::worse 0.40 abc
} -returnCodes error -match glob -result {*not a number*}

# Slack reports
test slack-setup-worse {a negative setup slack beats a positive hold slack} -body {
    flow_reports::corner_slack [case flow_slack_setup_worse.rpt]
} -result -0.1250

test slack-hold-worse {a small negative hold slack beats a large setup slack, min line first} -body {
    flow_reports::corner_slack [case flow_slack_hold_worse.rpt]
} -result -0.0310

test slack-no-hold {a report without its hold line fails} -body {
    flow_reports::corner_slack [case flow_slack_no_hold.rpt]
} -returnCodes error -match glob -result {*'worst slack min' line, found 0*}

test slack-unconstrained {INF from an unconstrained design fails} -body {
    flow_reports::corner_slack [case flow_slack_unconstrained.rpt]
} -returnCodes error -match glob -result {*not a finite number*}

test slack-twice {two setup lines fail} -body {
    flow_reports::worst_slack "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n"
} -returnCodes error -match glob -result {*found 2*}

test slack-missing {a missing report fails} -body {
    flow_reports::corner_slack [case no_such_slack.rpt]
} -returnCodes error -match glob -result {*missing report*}

# DRC report and routing log
test drc-count {three entries of three types} -body {
    flow_reports::drc_violations [flow_reports::read_report [case flow_route_drc.rpt]]
} -result 3

test drc-clean {an empty report has no violations} -body {
    flow_reports::drc_violations [flow_reports::read_report [case flow_route_drc_clean.rpt]]
} -result 0

test drc-garbled {a line that belongs to no entry fails} -body {
    flow_reports::drc_violations [flow_reports::read_report [case flow_route_drc_garbled.rpt]]
} -returnCodes error -match glob -result {*unexpected line 'Segmentation fault'*}

test drc-detail-first {details before any entry fail} -body {
    flow_reports::drc_violations "\tsrcs: net:a net:b\n"
} -returnCodes error -match glob -result {*unexpected line*}

test router-last {the router's count after its last iteration} -body {
    flow_reports::router_violations [flow_reports::read_report [case flow_route.log]]
} -result 3

test antenna-last {net and pin violations of the last antenna check} -body {
    flow_reports::antenna_violations [flow_reports::read_report [case flow_route.log]]
} -result 3

test antenna-missing {a log without an antenna check fails} -body {
    flow_reports::antenna_violations [flow_reports::read_report [case flow_route_no_antenna.log]]
} -returnCodes error -match glob -result {*no complete antenna check*}

test violations-sum {routing and antenna violations add up} -body {
    flow_reports::violations [case flow_route_drc.rpt] [case flow_route.log]
} -result 6

test violations-clean {a clean route and antenna check give zero} -body {
    flow_reports::violations [case flow_route_drc_clean.rpt] [case flow_route_clean.log]
} -result 0

test violations-disagree {an empty DRC report against a log with violations fails} -body {
    flow_reports::violations [case flow_route_drc_clean.rpt] [case flow_route.log]
} -returnCodes error -match glob -result {*lists 0 violations, the router's log 3*}

test violations-missing-log {a missing routing log fails} -body {
    flow_reports::violations [case flow_route_drc.rpt] [case no_such_route.log]
} -returnCodes error -match glob -result {*missing report*}

cleanupTests
