# sar_ctrl through the OpenROAD flow on sky130hd, timed at the slow and fast corners
#   tclsh scripts/flow.tcl [FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Work folder
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/flow.tcl ?folder?"
} elseif {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "no work folder: give one or set SIGNOFF_DIR"
}
file mkdir $work

# Environment
# Yosys's abc hangs with a long TMPDIR or with TERM unset.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) eq ""} {
    set env(TERM) xterm
}
foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}

# Corners
# The kit has no views at 1.62 V, 1.98 V or 125 C, so we take the nearest ones to the
# converter's slow and fast corners: ss at -40 C and 1.60 V, ff at 100 C and 1.95 V.
set libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty(slow) $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
set liberty(fast) $libs/sky130_fd_sc_hd__ff_100C_1v95.lib
set sdc $root/rtl/sar_ctrl.sdc

# Flow configuration
# The SDC budgets its ports from the built clock tree, so the stock repair after CTS is
# skipped and made again in POST_CTS_TCL once the SDC has been read with the tree in place.
# The flow unsets SDC_FILE by then, so the path goes under a name of its own.
write_text $work/post_cts.tcl {set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
}

# The hold margin covers the difference between the flow's two corners in one session and
# our timing with one corner loaded at a time. The core margin keeps the pins clear of a met4
# power stripe at the core's edge, whose via stacks to the rails reach met3 up to 0.8 um outside
# the core. With the stock 1 um, pins on the right edge sat 0.03 um from those vias, and the
# detailed router could not clear the met3 spacing.
set config [join [list \
    "export DESIGN_NAME = sar_ctrl" \
    "export DESIGN_NICKNAME = sar_ctrl" \
    "export PLATFORM = sky130hd" \
    "export WORK_HOME = $work" \
    "export FLOW_VARIANT = base" \
    "export VERILOG_FILES = $root/rtl/sar_ctrl.sv" \
    "export SYNTH_HDL_FRONTEND = slang" \
    "export SDC_FILE = $sdc" \
    "export SAR_CTRL_SDC = $sdc" \
    "export CORNERS = slow fast" \
    "export SLOW_LIB_FILES = $liberty(slow)" \
    "export FAST_LIB_FILES = $liberty(fast)" \
    "export CORE_UTILIZATION = 35" \
    "export CORE_MARGIN = 3" \
    "export HOLD_SLACK_MARGIN = 0.2" \
    "export SKIP_CTS_REPAIR_TIMING = 1" \
    "export POST_CTS_TCL = $work/post_cts.tcl" \
    "export OR_SEED = 1729" \
    "export NUM_CORES = 2" \
    ""] \n]

set config_path $work/config.mk
write_text $config_path $config

# Flow
# The flow's make lvs is left out because it fails as installed.
set results $work/results/sky130hd/sar_ctrl/base
set reports $work/reports/sky130hd/sar_ctrl/base
set logs $work/logs/sky130hd/sar_ctrl/base
set flow_log $work/flow.log
set status [catch {
    exec make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config_path finish >& $flow_log
}]
if {$status} {
    set lines [split [string trimright [flow_reports::read_report $flow_log]] \n]
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "the flow stopped, see $flow_log"
}

# Timing of the final design, one corner at a time
# The derates are set again after the SDC, so that the figures don't rest on its content.
# The SPEF comes last because loads set after it are timed wrongly until it is read again.
write_text $work/sta.tcl {read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
read_spef $::env(FINAL_SPEF)
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(PATHS_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(PATHS_REPORT)
report_worst_slack -max -digits 4 > $::env(SLACK_REPORT)
report_worst_slack -min -digits 4 >> $::env(SLACK_REPORT)
}

set env(SAR_CTRL_SDC) $sdc
set env(FINAL_ODB) $results/6_final.odb
set env(FINAL_SPEF) $results/6_final.spef
foreach corner {slow fast} {
    set env(CORNER_LIBERTY) $liberty($corner)
    set env(PATHS_REPORT) $work/sta_${corner}_paths.rpt
    set env(SLACK_REPORT) $work/sta_${corner}_slack.rpt
    file delete $env(SLACK_REPORT)
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $work/sta.tcl >& $work/sta_$corner.log}]} {
        fail "timing at $corner failed, see $work/sta_$corner.log"
    }
    if {[catch {flow_reports::corner_slack $env(SLACK_REPORT)} slack($corner)]} {
        fail $slack($corner)
    }
}

# Violations
# The detailed router's DRC report after its last iteration, checked against the router's
# count in the routing log, and the antenna check that closes the routing step in that log.
set drc_report $reports/5_route_drc.rpt
set route_log $logs/5_2_route.log
if {[catch {flow_reports::violations $drc_report $route_log} violations]} {
    fail $violations
}

puts "violations = $violations"
puts "worst_slack_slow_ns = $slack(slow)"
puts "worst_slack_fast_ns = $slack(fast)"
