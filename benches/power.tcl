# power bench: analog core supplies from a d_cosim run plus sar_ctrl alone on the kit's cells
#
# Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Three conversions of one level,
# the supplies averaged over the second and third, then the logic for one conversion with the
# third conversion's decisions replayed.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_power.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
if {[catch {
    set kit [deck::kit]
    set core [deck::flatten $root/cells/adc_core.spice $root]
    set cosim [deck::cosim [deck::flatten $root/rtl/sar_ctrl_cosim.spice $root] $folder $root]
} message]} {
    fail $message
}

# Analog deck
# Level 700.45 gives a mixed code, so both driver states and several trials of each side toggle.
set level 700.45
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT@ $kit \
    @LEVEL@ $level] {noosar power: analog core over three conversions
.include "@HEADER@"
.include "@KIT@"
.include "@NETLIST@"
.param dif = {(@LEVEL@ - 512) * 2 * vref / 1024}

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 50
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 190n 0 191n {vdd})
rrst rstsrc rst_n 50
vensrc ensrc 0 {vdd}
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
save i(vdd) i(vrefsrc) i(vcmsrc) v(vdd) v(vrefsrc) v(vcmsrc) smp_top valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 1n 6.8u

* Conversions 2 and 3 run from the first to the third rising edge of smp_top after it first
* falls. smp_top is high through reset, so conversion 1 has no rising edge of its own.
let vhalf = 0.5 * mean(v(vdd))
let sampled = -1
meas tran sampled when v(smp_top)=$&vhalf fall=1
let window_start = -1
let window_end = -1
meas tran window_start when v(smp_top)=$&vhalf rise=1 td=$&sampled
meas tran window_end when v(smp_top)=$&vhalf rise=3 td=$&sampled
meas tran vdd_current avg i(vdd) from=$&window_start to=$&window_end
meas tran vref_current avg i(vrefsrc) from=$&window_start to=$&window_end
meas tran vcm_current avg i(vcmsrc) from=$&window_start to=$&window_end
meas tran vdd_level avg v(vdd) from=$&window_start to=$&window_end
meas tran vref_level avg v(vrefsrc) from=$&window_start to=$&window_end
meas tran vcm_level avg v(vcmsrc) from=$&window_start to=$&window_end

* third conversion's code, half a cycle into its valid pulse
let when = -1
meas tran when when v(valid)=$&vhalf rise=3
let tread = when + 62.5e-9
meas tran valid_level find v(valid) at=$&tread
}
append deck [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format "meas tran data${bit}_level find v(data$bit) at=\$&tread"}] \n]
append deck "\n.endc\n.end\n"
if {[catch {deck::run $folder power_analog $deck} log]} {
    fail $log
}
set values [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set values $name $value
    }
}
set wanted {vdd_current vref_current vcm_current vdd_level vref_level vcm_level valid_level}
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    lappend wanted data${bit}_level
}
foreach name $wanted {
    if {![dict exists $values $name]} {
        fail "measure $name found nothing in power_analog.log"
    }
}

# Supply powers, each taken as drawn whatever its sign, so a sinking mid-rail never offsets the rest
set analog 0.0
foreach supply {vdd vref vcm} {
    set power [expr {abs([dict get $values ${supply}_current] * [dict get $values ${supply}_level]) * 1e6}]
    puts [format "%s_uw = %.3f" $supply $power]
    set analog [expr {$analog + $power}]
}

# third conversion's code, whose decisions the logic run replays (dcmp high clears a bit)
set half [expr {[dict get $values vdd_level] / 2}]
if {[dict get $values valid_level] < $half} {
    fail "no valid code at the end of the third conversion"
}
set code ""
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    append code [expr {[dict get $values data${bit}_level] > $half}]
}
puts "code_power_run = [expr 0b$code]"
set pattern [string map {0 1 1 0} $code]

if {[catch {logic_power::run $folder/logic $env(SIGNOFF_HEADER) $pattern} logic]} {
    fail $logic
}
puts [format "analog_uw = %.3f" $analog]
puts [format "logic_uw = %.3f" $logic]
puts [format "total_uw = %.3f" [expr {$analog + $logic}]]
