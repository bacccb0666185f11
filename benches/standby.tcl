# standby bench: adc_core and sar_ctrl on the kit's cells with en low and the clock running

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]
source [file join $root scripts standby_power.tcl]

proc fail {message} {
    puts stderr "standby: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set logic $root/build/rtl/sar_ctrl_hd.spice
if {![file readable $logic]} {
    fail "build/rtl/sar_ctrl_hd.spice is missing (make rtl)"
}
if {[catch {
    set kit [deck::kit]
    set core [deck::flatten $root/cells/adc_core.spice $root]
} message]} {
    fail $message
}

# Analog deck
# en is high for the first 1.55 us, so that a conversion reaches cycle 4 and the latch leaves the
# metastable point that a deck starting in power-down would hold it at. The average runs over
# 16 cycles from 2 us, once the preamp bias has been clamped.
if {[catch {
    set cosim [deck::cosim [deck::flatten $root/rtl/sar_ctrl_cosim.spice $root] $folder $root]
} message]} {
    fail $message
}
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT@ $kit] \
{noosar standby: adc_core with en low
.include "@HEADER@"
.include "@KIT@"
.include "@NETLIST@"
.param dif = {(700.45 - 512) * 2 * vref / 1024}

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 50
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 190n 0 191n {vdd})
rrst rstsrc rst_n 50
vensrc ensrc 0 pwl(0 {vdd} 1550n {vdd} 1551n 0)
ren ensrc en 50
vnsen nsensrc 0 {vdd}
rnsen nsensrc ns_en 50
vinp inpsrc 0 {vcm + dif / 2}
vinn innsrc 0 {vcm - dif / 2}
rinp inpsrc vinp 50
rinn innsrc vinn 50

xcore vinp vinn vref vcm clk en smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ share ns_clr cmp_en dcmp vdd 0 adc_core
xlogic clk rst_n en ns_en dcmp smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 share ns_clr cmp_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_ctrl_cosim
}]
append deck "\n$core\n$cosim\n"
append deck {.control
set num_threads=1
save i(vdd) i(vrefsrc) i(vcmsrc) vdd vrefsrc vcmsrc cmp_en valid
+ xcore.q xcore.qb xcore.smp_top_i xcore.drv_en_i xcore.xcomp.outp xcore.xcomp.outn
tran 1n 4u
meas tran vdd_current avg i(vdd) from=2u to=4u
meas tran vref_current avg i(vrefsrc) from=2u to=4u
meas tran vcm_current avg i(vcmsrc) from=2u to=4u
meas tran vdd_level avg v(vdd) from=2u to=4u
meas tran vref_level avg v(vrefsrc) from=2u to=4u
meas tran vcm_level avg v(vcmsrc) from=2u to=4u
let split = abs(v(xcore.q) - v(xcore.qb))
meas tran latch_split min split from=2u to=4u
let drop = 2 * v(vdd) - v(xcore.xcomp.outp) - v(xcore.xcomp.outn)
meas tran preamp_drop max drop from=2u to=4u
meas tran decisions_before when v(cmp_en)=0.9 rise=1
meas tran sampling_level min v(xcore.smp_top_i) from=2u to=4u
meas tran drive_level max v(xcore.drv_en_i) from=2u to=4u
meas tran valid_level max v(valid) from=2u to=4u
.endc
.end
}
if {[catch {deck::run $folder standby_analog $deck} analog_log]} {
    fail $analog_log
}

# Logic deck
# sar_ctrl alone on the kit's cells, with its clock buffer, en low from the start and rst_n high.
# Its outputs are loaded as in adc_core, and the loads sit on their own supply. It runs once with
# the clock running and once with the clock held low.
set outputs {smp_top smp_bot drv_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
             share ns_clr cmp_en data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid}
proc logic_deck {title clock} {
    global env kit logic outputs
    set lines [list "noosar standby: sar_ctrl on the kit's cells with en low, $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$kit\"" ".include \"$logic\"" "" \
        "vlogic vdd_logic 0 {vdd}" "vload vdd_load 0 {vdd}" \
        "vclk clksrc 0 $clock" "rclk clksrc clk_pad 50" \
        "xclock clk_pad 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2" \
        "vrst rstsrc 0 {vdd}" "rrst rstsrc rst_n 50" "vensrc ensrc 0 0" "ren ensrc en 50" \
        "vnsen nsensrc 0 {vdd}" "rnsen nsensrc ns_en 50" \
        "vdecision decision 0 0" "xdecision decision 0 0 vdd_load vdd_load dcmp sky130_fd_sc_hd__inv_1" "" \
        "xlogic clk rst_n en ns_en dcmp [join $outputs " "] vdd_logic 0 sar_ctrl_hd"]
    foreach output $outputs {
        lappend lines "xload_$output $output 0 0 vdd_load vdd_load load_$output sky130_fd_sc_hd__buf_2"
    }
    lappend lines "" ".control" "set num_threads=1" "save i(vlogic) vdd_logic smp_top valid" "tran 1n 2.5u" \
        "meas tran logic_current avg i(vlogic) from=0.5u to=2.5u" \
        "meas tran logic_level avg v(vdd_logic) from=0.5u to=2.5u" \
        "meas tran logic_sampling_level min v(smp_top) from=0.5u to=2.5u" \
        "meas tran logic_valid_level max v(valid) from=0.5u to=2.5u" ".endc" ".end"
    return [join $lines \n]\n
}
if {[catch {deck::run $folder standby_logic [logic_deck "clock running" "pulse(0 {vdd} 0 1n 1n 61.5n 125n)"]} logic_log]} {
    fail $logic_log
}
if {[catch {deck::run $folder standby_logic_held [logic_deck "clock held low" "0"]} held_log]} {
    fail $held_log
}

# The state must be power-down with a resolved latch, or the figure means nothing.
if {[catch {
    set values [standby_power::values "$analog_log\n$logic_log"]
    foreach name {latch_split decisions_before sampling_level drive_level valid_level preamp_drop vdd_level
                  logic_sampling_level logic_valid_level} {
        if {![dict exists $values $name]} {
            error "measure $name found nothing"
        }
    }
    set half [expr {[dict get $values vdd_level] / 2}]
    if {[dict get $values latch_split] < $half} {
        error "the latch outputs are [dict get $values latch_split] V apart in standby, not resolved"
    }
    foreach {name high} {sampling_level 1 drive_level 0 valid_level 0 logic_sampling_level 1 logic_valid_level 0} {
        if {([dict get $values $name] > $half) != $high} {
            error "$name is [dict get $values $name] V, so the logic is not in its power-down state"
        }
    }
    set parts [standby_power::parts $values]

    # The held run's logic in place of the running one's; the analog core's share of the clock
    # (the latch-clock nor2's input) stays in, so this figure is a bound.
    set held_values [standby_power::values "$analog_log\n$held_log"]
    foreach name {logic_sampling_level logic_valid_level} {
        if {![dict exists $held_values $name]} {
            error "measure $name found nothing with the clock held"
        }
    }
    foreach {name high} {logic_sampling_level 1 logic_valid_level 0} {
        if {([dict get $held_values $name] > $half) != $high} {
            error "$name is [dict get $held_values $name] V with the clock held, so the logic is not in its power-down state"
        }
    }
    set held_parts [standby_power::parts $held_values]
} message]} {
    fail $message
}
puts [format "preamp_drop_v = %.4f" [dict get $values preamp_drop]]
foreach name {vdd_uw vref_uw vcm_uw logic_uw analog_uw total_uw} {
    puts [format "%s = %.5f" $name [dict get $parts $name]]
}
puts [format "logic_clock_held_uw = %.5f" [dict get $held_parts logic_uw]]
puts [format "total_clock_held_uw = %.5f" [dict get $held_parts total_uw]]
