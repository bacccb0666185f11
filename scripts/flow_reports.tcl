# Readers of the OpenROAD flow's reports for scripts/flow.tcl

namespace eval flow_reports {}

proc flow_reports::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The smaller of two slacks
proc flow_reports::worse {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "slack '$value' is not a number"
        }
    }
    if {$second < $first} {
        return $second
    }
    return $first
}

# The worse of the setup and hold slacks from report_worst_slack -max and -min
proc flow_reports::worst_slack {text} {
    foreach side {max min} {
        set lines [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
        if {[llength $lines] != 2} {
            error "expected one 'worst slack $side' line, found [expr {[llength $lines] / 2}]"
        }
        set value [lindex $lines 1]
        # OpenSTA prints a huge number or INF when nothing is constrained
        if {![string is double -strict $value] || abs($value) >= 1e6} {
            error "worst slack $side '$value' is not a finite number"
        }
        set slack($side) $value
    }
    return [worse $slack(max) $slack(min)]
}

# Entries of the detailed router's DRC report: a 'violation type:' line, then indented details
proc flow_reports::drc_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+\S} $line]} {
            error "unexpected line '$line'"
        }
    }
    return $count
}

# The router's own count after its last iteration (DRT-0199)
proc flow_reports::router_violations {text} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        error "no violation count of the detailed router"
    }
    return [lindex $counts end]
}

# Net and pin violations of the last antenna check (ANT-0002, ANT-0001)
proc flow_reports::antenna_violations {text} {
    set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $text]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations} $text]
    if {![llength $nets] || [llength $nets] != [llength $pins]} {
        error "no complete antenna check"
    }
    return [expr {[lindex $nets end] + [lindex $pins end]}]
}

# Routing DRC and antenna violations. The DRC report must agree with the router's log,
# so an empty report left by a stopped run can't pass as a clean one.
proc flow_reports::violations {drc_report route_log} {
    set drc [drc_violations [read_report $drc_report]]
    set log [read_report $route_log]
    set router [router_violations $log]
    if {$drc != $router} {
        error "$drc_report lists $drc violations, the router's log $router"
    }
    return [expr {$drc + [antenna_violations $log]}]
}

# Worse of setup and hold at one corner
proc flow_reports::corner_slack {slack_report} {
    if {[catch {worst_slack [read_report $slack_report]} result]} {
        error "$slack_report: $result"
    }
    return $result
}
