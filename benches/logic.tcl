# logic bench: sar_ctrl testbench around the model, and the reset test on RTL and gates

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_log.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Compiles and runs one testbench, and returns its log
proc simulate {folder name top sources {defines {}}} {
    if {[catch {exec iverilog -g2012 {*}$defines -s $top -o $folder/$name.vvp {*}$sources \
            >& $folder/$name.compile.log}]} {
        fail "iverilog failed on $name:\n[read_text $folder/$name.compile.log]"
    }
    if {[catch {exec sh -c "cd '$folder' && exec vvp -n $name.vvp > $name.log 2>&1"}]} {
        fail "vvp failed on $name, see $folder/$name.log"
    }
    return [read_text $folder/$name.log]
}

proc tally {log name counter marker} {
    if {[catch {logic_log::count $log $counter $marker} value]} {
        fail "$name: $value"
    }
    foreach line [split $log \n] {
        if {[string match "$marker *" $line]} {
            puts "$name: $line"
        }
    }
    return $value
}

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set kit_models [list -l $cells/primitives.v -l $cells/sky130_fd_sc_hd.v]
set source $root/rtl/sar_ctrl.sv
set netlist $root/build/rtl/sar_ctrl_hd.v

# The gate netlist must come from the source that the RTL runs use
if {![file readable $netlist]} {
    fail "build/rtl/sar_ctrl_hd.v is missing (make rtl)"
}
if {[file mtime $netlist] < [file mtime $source]} {
    fail "build/rtl/sar_ctrl_hd.v is older than rtl/sar_ctrl.sv (make rtl)"
}

# Self-checking testbench
# The RTL instantiates the kit's and2 and clock gate, which come from the kit's functional models
set log [simulate $folder logic_tb logic_tb \
    [list $root/model/noosar_model.sv $source $root/benches/logic_tb.sv {*}$kit_models] \
    {-DFUNCTIONAL -DUNIT_DELAY=}]
set failures [tally $log logic_tb failures FAIL]
foreach line [split $log \n] {
    if {[string match "latency *" $line]} {
        puts "logic_tb: $line"
    }
}

# Reset test on the RTL and on the kit's functional cell models
set log [simulate $folder reset_rtl reset_tb [list $root/benches/reset_tb.sv $source {*}$kit_models] \
    {-DFUNCTIONAL -DUNIT_DELAY=}]
set unknown_rtl [tally $log reset_rtl unknown_outputs UNKNOWN]
set log [simulate $folder reset_gates reset_tb \
    [list $root/benches/reset_tb.sv $cells/primitives.v $cells/sky130_fd_sc_hd.v $netlist] \
    {-DFUNCTIONAL -DUNIT_DELAY=#1}]
set unknown_gates [tally $log reset_gates unknown_outputs UNKNOWN]

puts "reset test: $unknown_rtl unknown on the RTL, $unknown_gates on the gate netlist"
puts "failures = $failures"
puts "unknown_outputs = [expr {$unknown_rtl + $unknown_gates}]"
