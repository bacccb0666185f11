# SPICE subcircuit of a Yosys JSON netlist on sky130_fd_sc_hd cells
# usage: tclsh scripts/hd_spice.tcl NETLIST.json KIT.spice OUT.spice SUBCKT

package require json

lassign $argv json_file kit_file out_file subckt_name
if {$subckt_name eq ""} {
    puts stderr "usage: hd_spice.tcl NETLIST.json KIT.spice OUT.spice SUBCKT"
    exit 2
}

proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Kit cell pin order
# Continuation lines are joined first, because some .subckt lines may wrap.
set kit_text [regsub -all {\n\+} [read_text $kit_file] " "]
set pin_order [dict create]
foreach line [split $kit_text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $pins ""]]
    }
}

set design [json::json2dict [read_text $json_file]]
set modules [dict get $design modules]
if {[dict size $modules] != 1} {
    puts stderr "hd_spice: expected one flattened module, found [dict keys $modules]"
    exit 1
}
set module [lindex [dict values $modules] 0]

# Port nets, bit-blasted MSB first as dac9 .. dac0
set net_name [dict create]
set port_list {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        set bit [lindex $bits $index]
        set name [expr {$width == 1 ? $port : "$port$index"}]
        if {![string is integer -strict $bit]} {
            puts stderr "hd_spice: port $name is tied to constant $bit"
            exit 1
        }
        if {[dict exists $net_name $bit]} {
            puts stderr "hd_spice: ports [dict get $net_name $bit] and $name share one net"
            exit 1
        }
        dict set net_name $bit $name
        lappend port_list $name
    }
}

# Internal nets keep their RTL names where Yosys kept them
dict for {wire info} [dict get $module netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {![string is integer -strict $bit] || [dict exists $net_name $bit]} continue
        set name [regsub -all {[^A-Za-z0-9_]} $wire _]
        dict set net_name $bit [expr {$width == 1 ? $name : "${name}_$index"}]
    }
}

proc net {bit} {
    global net_name
    if {![string is integer -strict $bit]} {
        puts stderr "hd_spice: constant $bit on a cell pin"
        exit 1
    }
    if {[dict exists $net_name $bit]} {
        return [dict get $net_name $bit]
    }
    return "n$bit"
}

set supply {VPWR vdd VPB vdd VGND vss VNB vss}

# Outputs that a cell may leave open, such as the unused half of a tie cell
set open_outputs {sky130_fd_sc_hd__conb_1 {HI LO}}

set lines [list "* $subckt_name on sky130_fd_sc_hd, written by scripts/hd_spice.tcl from [file tail $json_file]" ""]
lappend lines ".subckt $subckt_name [join $port_list " "] vdd vss"
set count 0
dict for {instance cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        puts stderr "hd_spice: cell $type of $instance is not in [file tail $kit_file]"
        exit 1
    }
    set connections [dict get $cell connections]
    incr count
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [net [lindex [dict get $connections $pin] 0]]
        } elseif {[dict exists $open_outputs $type] && $pin in [dict get $open_outputs $type]} {
            lappend nodes "open_x${count}_$pin"
        } else {
            puts stderr "hd_spice: pin $pin of $instance ($type) is not connected"
            exit 1
        }
    }
    dict for {pin bits} $connections {
        if {$pin ni [dict get $pin_order $type]} {
            puts stderr "hd_spice: $type has no pin $pin in [file tail $kit_file]"
            exit 1
        }
    }
    lappend lines "x$count [join $nodes " "] $type"
}
lappend lines ".ends" ""

set channel [open $out_file w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "hd_spice: $count cells in $subckt_name"
