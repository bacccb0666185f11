# Logic power of sar_ctrl on the kit's transistor netlists over one conversion
#
#   tclsh scripts/logic_power.tcl FOLDER ?HEADER? ?PATTERN?
#
# or, from another script, source this file and call logic_power::run. HEADER defaults to
# $SIGNOFF_HEADER and PATTERN, the comparator decisions of cycles 4 to 13, to 1010110010.
# The figure is the average power of the logic's own vdd. The clock buffer counts as logic,
# while the dcmp inverter and the output load buffers sit on a separate supply that is left out.

namespace eval logic_power {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 125e-9
    variable outputs {
        smp_top smp_bot drv_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
        share ns_clr cmp_en data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
    }
}

proc logic_power::ns {seconds} {
    return [format %.3fn [expr {$seconds * 1e9}]]
}

# Deck
# en and rst_n start low, which clears both synchronisers, and rise together half a cycle
# before the first rising edge. Cycle 0 of the conversion is the third rising edge, and the
# average runs over the 16 cycles from there.
proc logic_power::deck {header pattern} {
    variable root
    variable period
    variable outputs

    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set first_edge $period
    set start [expr {$first_edge + 2 * $period}]
    set stop [expr {$start + 16 * $period}]
    set release [expr {$first_edge - $period / 2}]

    lappend lines "sar_ctrl logic power over one conversion"
    lappend lines ".include \"$header\""
    lappend lines ".include \"$kit\""
    lappend lines ".include \"$root/build/rtl/sar_ctrl_hd.spice\""
    lappend lines ""
    lappend lines "* supplies"
    lappend lines "vlogic vdd_logic 0 {vdd}"
    lappend lines "vload vdd_load 0 {vdd}"
    lappend lines "vground vss 0 0"
    lappend lines ""
    lappend lines "* clock, first rising edge at the end of the settle cycle"
    lappend lines "vclk clk_source 0 pulse(0 {vdd} [ns [expr {$first_edge - 0.5e-9}]] 1n 1n [ns [expr {$period / 2 - 1e-9}]] [ns $period])"
    lappend lines "rclk clk_source clk_pad 50"
    lappend lines "xclock clk_pad vss vss vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2"
    lappend lines ""
    lappend lines "* enable, reset and shaping"
    set rise "pwl(0 0 [ns $release] 0 [ns [expr {$release + 1e-9}]] {vdd})"
    lappend lines "vrst rst_source 0 $rise"
    lappend lines "rrst rst_source rst_n 50"
    lappend lines "ven en_source 0 $rise"
    lappend lines "ren en_source en 50"
    lappend lines "vns_en ns_en_source 0 {vdd}"
    lappend lines "rns_en ns_en_source ns_en 50"
    lappend lines ""
    lappend lines "* decisions, inverted by the kit cell and changing 2 ns after each falling edge"
    set points [list 0 "{vdd}"]
    set level "{vdd}"
    for {set index 0} {$index < 10} {incr index} {
        set next [expr {[string index $pattern $index] ? "0" : "{vdd}"}]
        set edge [expr {$start + (4 + $index) * $period + $period / 2 + 2e-9}]
        lappend points [ns $edge] $level [ns [expr {$edge + 0.5e-9}]] $next
        set level $next
    }
    lappend lines "vdecision decision_source 0 pwl([join $points " "])"
    lappend lines "rdecision decision_source decision 50"
    lappend lines "xdecision decision vss vss vdd_load vdd_load dcmp sky130_fd_sc_hd__inv_1"
    lappend lines ""
    lappend lines "xlogic clk rst_n en ns_en dcmp [join $outputs " "] vdd_logic vss sar_ctrl_hd"
    lappend lines ""
    lappend lines "* loads"
    foreach output $outputs {
        lappend lines "xload_$output $output vss vss vdd_load vdd_load load_$output sky130_fd_sc_hd__buf_2"
    }
    lappend lines ""
    lappend lines "* measures"
    lappend lines ".meas tran logic_current avg i(vlogic) from=[ns [expr {$start - 1e-9}]] to=[ns [expr {$stop - 1e-9}]]"
    set check [expr {$stop - 0.2 * $period}]
    lappend lines ".meas tran supply_v find v(vdd_logic) at=[ns $check]"
    foreach output {data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid} {
        lappend lines ".meas tran ${output}_v find v($output) at=[ns $check]"
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save i(vlogic) v(vdd_logic) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)"
    lappend lines "tran 1n [ns $stop]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Run and read back
# The code read at the end of the window must be the pattern inverted, so a netlist that
# does not convert can never report a power figure.
proc logic_power::run {folder header {pattern 1010110010}} {
    if {![regexp {^[01]{10}$} $pattern]} {
        error "logic_power: pattern must be ten decisions of 0 or 1, got '$pattern'"
    }
    if {![file readable $header]} {
        error "logic_power: no header file '$header'"
    }
    variable root
    if {![file readable $root/build/rtl/sar_ctrl_hd.spice]} {
        error "logic_power: build/rtl/sar_ctrl_hd.spice is missing (make rtl)"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set header [file normalize $header]

    set channel [open $folder/logic_power.sp w]
    puts -nonewline $channel [deck $header $pattern]
    close $channel

    # The kit's netlists need ngspice's HSPICE mode, which signoff sets in its own start-up file
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set channel [open $folder/.spiceinit w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
        close $channel
    }

    set status [catch {
        exec sh -c "cd '$folder' && exec ngspice -b logic_power.sp > logic_power.log 2>&1"
    } message]
    set channel [open $folder/logic_power.log]
    set log [read $channel]
    close $channel
    if {$status} {
        error "logic_power: ngspice failed ($message), see $folder/logic_power.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed|aborted} $line]} {
            error "logic_power: '[string trim $line]' in $folder/logic_power.log"
        }
    }

    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value]
            && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    foreach name {logic_current supply_v data9_v data8_v data7_v data6_v data5_v
                  data4_v data3_v data2_v data1_v data0_v valid_v} {
        if {![dict exists $values $name]} {
            error "logic_power: measure $name found nothing, see $folder/logic_power.log"
        }
    }

    set half [expr {[dict get $values supply_v] / 2}]
    set code ""
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        append code [expr {[dict get $values data${bit}_v] > $half}]
    }
    set expected [string map {0 1 1 0} $pattern]
    if {$code ne $expected || [dict get $values valid_v] < $half} {
        error "logic_power: code $code (valid [dict get $values valid_v] V) where $expected was due"
    }
    return [expr {-[dict get $values logic_current] * [dict get $values supply_v] * 1e6}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    set header [lindex $argv 1]
    set pattern [lindex $argv 2]
    if {$header eq "" && [info exists env(SIGNOFF_HEADER)]} {
        set header $env(SIGNOFF_HEADER)
    }
    if {$pattern eq ""} {
        set pattern 1010110010
    }
    if {$folder eq "" || $header eq "" || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/logic_power.tcl FOLDER ?HEADER? ?PATTERN? (HEADER defaults to \$SIGNOFF_HEADER)"
        exit 2
    }
    if {[catch {logic_power::run $folder $header $pattern} result]} {
        puts stderr $result
        exit 1
    }
    puts "logic_uw = [format %.3f $result]"
}
