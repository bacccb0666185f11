# latch: StrongARM latch with a set-reset hold, mirror-symmetric about x = 0

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# Floorplan of the inn half (x > 0), inner column first. The inp half is its mirror image,
# with set for reset, q for qb and so on.
#   vdd tap
#   row C, pmos   predn  preon  regpn   resetp  qpa  qpb
#   row B, nmos                 regnn   resetn  qna  qnb
#   vss tap
#   row A, nmos   tail   inn    canceln
# Row A has its gates below, where inp, inn and clk come in. Rows B and C share a gate line
# in each column. The tail is split into two 1 um halves, one each side of the axis, so that
# the axis needs no device of its own.
# Three pairs of nets cross the axis: the drains (to the far cancel device), set_b and reset_b
# (regeneration) and q and qb (the hold). The two nets of a pair swap tracks at the axis, so
# each has the same length on either track beside the same neighbours.
# clk runs on local interconnect and leaves the crossings' footprint: on metal1 under a
# crossing it coupled more to the net that stays on metal2, and the regeneration crossing
# turned that into 0.1 mV of offset.

# Rows, um: the diffusion edge that the row is aligned to
set row_a 0.70
set tail_bottom 1.70
set row_b 5.00
set row_c 6.30
set vss_y 3.35
set vdd_y 8.65

# Columns of the inn half, um from the axis
set x_tail 0.615
set x_input 2.21
set x_cancel 3.69
set x_regen 2.825
set x_inverter 3.955
set x_nor_a 5.085
set x_nor_b 6.215
set x_drain_charge 0.565
set x_output_charge 1.695

# Tracks, um; a crossing pair's tracks are given as {near far}
set drain_track_y {1.53 0.90}
set tail_track_y 2.20
set drain_landing_y 3.80
set regen_track_y {5.37 6.00}
set inverter_out_y 5.45
set hold_leg_y 5.90
set charge_track_y 6.55
set output_track_y {7.30 7.93}
set output_leg_x 7.10
set drain_drop_x 2.20
set drain_drop_top_y 6.65
set clk_split_y 3.90
set clk_branch_x 1.60
set regen_link_x 3.35
set inverter_link_x 4.45
set output_link_x 5.65

# Gate contact of the generator, centre from the channel edge, um
set gate_reach(n) 0.275
set gate_reach(p) 0.32

set half_width 7.25
set edge 7.45

# Drawing helpers

proc both {layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    draw $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# vertical metal1 on a drain or source stripe, 0.23 um like the generator's
proc stripe {x y1 y2} {
    draw metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via1 {x y} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc metal2_run {x1 x2 y} {
    draw metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc metal2_rise {x y1 y2} {
    draw metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

proc metal3_run {x1 x2 y} {
    draw metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc metal3_rise {x y1 y2} {
    draw metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

set rise_half(metal2) 0.10
set rise_half(metal3) 0.15
set pad_half(metal2) 0.14
set pad_half(metal3) 0.165

# A mirror pair that crosses the axis, given by the right-hand net's ends (near > 0 > far).
# The nets swap tracks at x = 0. The left-hand net bridges on the other layer between vias at
# -reach and reach, the right-hand one stays on the track layer, so only this Z is not mirrored.
# The right-hand net gets dummy via stacks at the mirror images of the bridge's vias, because
# the stacks alone gave the bridging drain 0.08 fF more to vss. Every stack has a metal3 tab
# outward along its own track: 0.60 um on a dummy, which brings its lone pad to the minimum
# area, and the given length on the bridge's own vias.
proc cross_axis {track bridge y_near y_far reach near far {tab 0.60}} {
    global rise_half pad_half
    set h $rise_half($track)
    set b $rise_half($bridge)
    ${track}_run $near -$h $y_near
    ${track}_rise 0 $y_near $y_far
    ${track}_run $h $far $y_far
    ${track}_run -$near -$reach $y_near
    ${track}_run $reach [expr {-$far}] $y_far
    foreach {x y length} [list -$reach $y_near $tab $reach $y_far $tab $reach $y_near 0.60 -$reach $y_far 0.60] {
        via2 $x $y
        if {$track eq "metal2"} {
            set out [expr {$x > 0 ? $length : -$length}]
            draw metal3 $x [expr {$y - 0.165}] [expr {$x + $out}] [expr {$y + 0.165}]
        }
    }
    set w $pad_half($bridge)
    draw $bridge -$reach [expr {$y_near - $w}] $b [expr {$y_near + $w}]
    ${bridge}_rise 0 $y_near $y_far
    draw $bridge -$b [expr {$y_far - $w}] $reach [expr {$y_far + $w}]
}

# Unit devices, each in its own cell; the channel's extent is kept for placement

file mkdir build/layout/latch
cd build/layout/latch
snap internal

proc unit {name device params} {
    global channel
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        {nf 1 guard 0} $params]
    set gate [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos} $device]
    box values -4000 -4000 4000 4000
    select clear
    select area $gate
    set channel($name) [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    save $name
}

unit latch_tail nfet_01v8 {w 1 l 0.15 topc 0 botc 1 viagate 0}
unit latch_input nfet_01v8_lvt {w 2 l 0.5 topc 0 botc 1}
unit latch_cancel nfet_01v8_lvt {w 1 l 0.5 topc 0 botc 1}
unit latch_nfet_100 nfet_01v8 {w 1 l 0.15 topc 1 botc 0}
unit latch_nfet_050 nfet_01v8 {w 0.5 l 0.15 topc 1 botc 0}
unit latch_nfet_064 nfet_01v8 {w 0.64 l 0.15 topc 1 botc 0}
unit latch_pfet_050 pfet_01v8 {w 0.5 l 0.15 topc 0 botc 1 viagate 0}
unit latch_pfet_100 pfet_01v8 {w 1 l 0.15 topc 0 botc 1}
unit latch_pfet_168 pfet_01v8 {w 1.68 l 0.15 topc 0 botc 1}

load latch -silent

# Placement, both halves at once. The channel's bottom or top edge is placed at edge, and
# the device's stripes, edges and gate pad go into dev(NAME,...) in the inn half's coordinates.

proc place {name cell x anchor edge} {
    global channel dev gate_reach
    lassign $channel($cell) x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set bottom [expr {$anchor eq "bottom" ? $edge : $edge - $height}]
    set oy [expr {$bottom - $y1}]
    foreach side {1 -1} {
        set ox [expr {$side * $x - ($x1 + $x2) / 2}]
        box values [iu $ox] [iu $oy] [iu $ox] [iu $oy]
        getcell $cell child 0 0
    }
    set length [expr {$x2 - $x1}]
    set type [expr {[string match *pfet* $cell] ? "p" : "n"}]
    set dev($name,inner) [expr {$x - $length / 2 - 0.145}]
    set dev($name,outer) [expr {$x + $length / 2 + 0.145}]
    set dev($name,bottom) $bottom
    set dev($name,top) [expr {$bottom + $height}]
    if {$type eq "p" || $cell in {latch_tail latch_input latch_cancel}} {
        set dev($name,gate) [expr {$bottom - $gate_reach($type)}]
    } else {
        set dev($name,gate) [expr {$bottom + $height + $gate_reach($type)}]
    }
    set dev($name,x) $x
    set dev($name,pad) [expr {max($length, 0.33) / 2 - 0.02}]
}

place tail latch_tail $x_tail bottom $tail_bottom
place input latch_input $x_input bottom $row_a
place cancel latch_cancel $x_cancel bottom $row_a

place regen_n latch_nfet_100 $x_regen top $row_b
place inverter_n latch_nfet_050 $x_inverter top $row_b
place nor_n_a latch_nfet_064 $x_nor_a top $row_b
place nor_n_b latch_nfet_064 $x_nor_b top $row_b

place drain_charge latch_pfet_050 $x_drain_charge bottom $row_c
place output_charge latch_pfet_050 $x_output_charge bottom $row_c
place regen_p latch_pfet_100 $x_regen bottom $row_c
place inverter_p latch_pfet_100 $x_inverter bottom $row_c
place nor_p_a latch_pfet_168 $x_nor_a bottom $row_c
place nor_p_b latch_pfet_168 $x_nor_b bottom $row_c

proc gate_pad {name} {
    global dev
    return [list [expr {$dev($name,x) - $dev($name,pad)}] [expr {$dev($name,gate) - 0.115}] \
        [expr {$dev($name,x) + $dev($name,pad)}] [expr {$dev($name,gate) + 0.115}]]
}

# Taps: the strips of diffusion and local interconnect run the full width, the vss strip's local
# interconnect breaks where clk passes up the axis, and the vss rail's metal1 breaks for the
# clk port and the drains

proc tap_strip {diffusion contact y {gap 0}} {
    global half_width
    draw $diffusion -$half_width [expr {$y - 0.25}] $half_width [expr {$y + 0.25}]
    set contact_gap [expr {$gap > 0 ? $gap + 0.08 : 0}]
    foreach side {1 -1} {
        draw $contact [expr {$side * ($half_width - 0.15)}] [expr {$y - 0.085}] \
            [expr {$side * $contact_gap}] [expr {$y + 0.085}]
        draw locali [expr {$side * ($half_width - 0.05)}] [expr {$y - 0.165}] \
            [expr {$side * $gap}] [expr {$y + 0.165}]
    }
}

proc rail {x1 x2 y} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    draw metal1 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    draw mcon [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
}

tap_strip psd psc $vss_y 0.27
set rail_gap [expr {$dev(input,outer) - 0.30}]
set rail_end [expr {$half_width - 0.05}]
foreach side {1 -1} {
    rail [expr {$side * 0.30}] [expr {$side * $rail_gap}] $vss_y
    rail [expr {$side * ($rail_gap + 0.60)}] [expr {$side * $rail_end}] $vss_y
}

draw nwell -$edge [expr {$row_c - 0.50}] $edge [expr {$vdd_y + 0.45}]
tap_strip nsd nsc $vdd_y
rail -$rail_end $rail_end $vdd_y

set vss_bottom [expr {$vss_y - 0.165}]
set vdd_bottom [expr {$vdd_y - 0.165}]

# Row A: gates, tail, inputs and the cancel devices' shorts

draw locali -[expr {$x_tail + 0.165}] [expr {$dev(tail,gate) - 0.085}] [expr {$x_tail + 0.165}] [expr {$dev(tail,gate) + 0.085}]
foreach side {1 -1} {
    lassign [gate_pad input] x1 y1
    lassign [gate_pad cancel] - - x2 y2
    draw metal1 [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

both metal1 [expr {$dev(tail,inner) - 0.115}] $dev(tail,top) [expr {$dev(tail,inner) + 0.115}] $vss_bottom
both metal1 $dev(tail,outer) 2.05 $dev(input,inner) 2.35
both metal1 [expr {$dev(input,outer) - 0.115}] $dev(input,top) [expr {$dev(input,outer) + 0.115}] $dev(regen_n,bottom)

set short_top [expr {$dev(cancel,top) + 0.45}]
foreach x [list $dev(cancel,inner) $dev(cancel,outer)] {
    both metal1 [expr {$x - 0.115}] $dev(cancel,top) [expr {$x + 0.115}] $short_top
}
both metal1 [expr {$dev(cancel,inner) - 0.115}] [expr {$short_top - 0.25}] \
    [expr {$dev(cancel,outer) + 0.115}] $short_top

# tail halves joined across the axis
foreach side {1 -1} {
    via1 [expr {$side * $dev(tail,outer)}] $tail_track_y
}
metal2_run -$dev(tail,outer) $dev(tail,outer) $tail_track_y

# each input's drain across to the cancel device on the far side
lassign $drain_track_y near_y far_y
foreach side {1 -1} {
    via1 [expr {$side * $dev(input,outer)}] $near_y
    via1 [expr {-$side * $dev(cancel,inner)}] $far_y
}
cross_axis metal2 metal3 $near_y $far_y 0.615 $dev(input,outer) -$dev(cancel,inner)

# clk up the axis to above the vss strip, out to a branch each side and up to the precharge gates

set gate_y $dev(drain_charge,gate)
draw locali -0.085 $dev(tail,gate) 0.085 [expr {$clk_split_y + 0.085}]
draw locali -[expr {$clk_branch_x + 0.085}] [expr {$clk_split_y - 0.085}] \
    [expr {$clk_branch_x + 0.085}] [expr {$clk_split_y + 0.085}]
foreach side {1 -1} {
    draw locali [expr {$side * ($clk_branch_x - 0.085)}] $clk_split_y [expr {$side * ($clk_branch_x + 0.085)}] $gate_y
    draw locali [expr {$side * ($x_drain_charge - 0.165)}] [expr {$gate_y - 0.085}] \
        [expr {$side * ($x_output_charge + 0.165)}] [expr {$gate_y + 0.085}]
}
draw metal1 -0.13 [expr {$vss_y - 0.165}] 0.13 [expr {$vss_y + 0.165}]
draw mcon -0.085 [expr {$vss_y - 0.085}] 0.085 [expr {$vss_y + 0.085}]

# Rows B and C: supplies, gate lines and local joins

foreach name {inverter_n nor_n_a} {
    both metal1 [expr {$dev($name,inner) - 0.115}] $vss_bottom [expr {$dev($name,inner) + 0.115}] $dev($name,bottom)
}
both metal1 [expr {$dev(nor_n_b,outer) - 0.115}] $vss_bottom [expr {$dev(nor_n_b,outer) + 0.115}] $dev(nor_n_b,bottom)

foreach name {drain_charge regen_p inverter_p nor_p_a} {
    both metal1 [expr {$dev($name,inner) - 0.115}] $dev($name,top) [expr {$dev($name,inner) + 0.115}] $vdd_bottom
}
both metal1 [expr {$dev(output_charge,outer) - 0.115}] $dev(output_charge,top) \
    [expr {$dev(output_charge,outer) + 0.115}] $vdd_bottom

foreach {lower upper} {regen_n regen_p inverter_n inverter_p nor_n_a nor_p_a nor_n_b nor_p_b} {
    lassign [gate_pad $lower] x1 y1
    lassign [gate_pad $upper] - - x2 y2
    both metal1 $x1 $y1 $x2 $y2
}

set nor_n_middle [expr {$dev(nor_n_a,top) - 0.32}]
both metal1 $dev(nor_n_a,outer) [expr {$nor_n_middle - 0.16}] $dev(nor_n_b,inner) [expr {$nor_n_middle + 0.16}]
both metal1 $dev(nor_p_a,outer) [expr {$row_c + 0.60}] $dev(nor_p_b,inner) [expr {$row_c + 0.92}]

# regeneration drains and the output precharge, then across to the far gate line

foreach side {1 -1} {
    set link [expr {$side * $regen_link_x}]
    set drain [expr {$side * $dev(regen_n,outer)}]
    set lower [expr {$dev(regen_n,top) - 0.50}]
    via1 $drain $lower
    metal2_run $drain [expr {$link + $side * 0.10}] $lower
    metal2_rise $link $lower $charge_track_y
    via1 $drain $charge_track_y
    via1 [expr {$side * $dev(output_charge,inner)}] $charge_track_y
    metal2_run [expr {$side * $dev(output_charge,inner)}] [expr {$link + $side * 0.10}] $charge_track_y
}
lassign $regen_track_y near_y far_y
foreach side {1 -1} {
    via1 [expr {$side * $x_inverter}] $near_y
    via1 [expr {-$side * $x_regen}] $far_y
}
# set_b's tabs are shorter than reset_b's. The length was trimmed on the model bench's offset,
# which this crossing otherwise moved by 0.08 mV through reset_b's extra coupling to clk.
cross_axis metal2 metal3 $near_y $far_y 0.615 $x_inverter -$x_regen 0.35

# inverter outputs to the first gate of their NOR

foreach side {1 -1} {
    set link [expr {$side * $inverter_link_x}]
    set drain [expr {$side * $dev(inverter_n,outer)}]
    set lower [expr {$dev(inverter_n,top) - 0.25}]
    via1 $drain $lower
    metal2_run $drain [expr {$link + $side * 0.10}] $lower
    metal2_rise $link $lower $charge_track_y
    via1 $drain $charge_track_y
    metal2_run $drain [expr {$link + $side * 0.10}] $charge_track_y
    via1 [expr {$side * $x_nor_a}] $inverter_out_y
    metal2_run $link [expr {$side * $x_nor_a}] $inverter_out_y
}

# NOR outputs: up to metal3 over row C, across the axis and down outside the block to the far
# NOR's second gate line. A leg at the gate line itself would cross the other output's track.

lassign $output_track_y near_y far_y
foreach {side net} {1 q -1 qb} {
    set link [expr {$side * $output_link_x}]
    set drain [expr {$side * $dev(nor_p_b,outer)}]
    set leg [expr {-$side * $output_leg_x}]
    set gate [expr {-$side * $x_nor_b}]
    via1 $link $nor_n_middle
    metal2_rise $link $nor_n_middle $near_y
    via1 $drain $near_y
    metal2_run $link $drain $near_y
    via2 $link $near_y
    metal3_rise $leg $hold_leg_y [expr {$far_y + 0.15}]
    via2 $leg $hold_leg_y
    metal2_run $leg $gate $hold_leg_y
    via1 $gate $hold_leg_y
    lassign [lsort -real [list [expr {$side * 2.0}] [expr {$side * 4.0}]]] x1 x2
    set port($net) [list metal3 [list $x1 [expr {$near_y - 0.15}] $x2 [expr {$near_y + 0.15}]]]
}
cross_axis metal3 metal2 $near_y $far_y 0.65 $output_link_x [expr {-$output_leg_x - 0.15}]

# drain precharge: stacked vias at the device, then metal3 down clear of the crossings and
# metal2 onto its input's drain above row A

foreach side {1 -1} {
    set x [expr {$side * $dev(drain_charge,outer)}]
    set drop [expr {$side * $drain_drop_x}]
    set input [expr {$side * $dev(input,outer)}]
    via1 $x $drain_drop_top_y
    via2 $x $drain_drop_top_y
    metal3_run $x [expr {$drop + $side * 0.15}] $drain_drop_top_y
    metal3_rise $drop $drain_landing_y $drain_drop_top_y
    via2 $drop $drain_landing_y
    metal2_run $drop $input $drain_landing_y
    via1 $input $drain_landing_y
}

# Ports, in the schematic's order

lassign [gate_pad input] x1 y1 - y2
lassign [gate_pad cancel] - - x2
set port(inp) [list metal1 [list -$x2 $y1 -$x1 $y2]]
set port(inn) [list metal1 [list $x1 $y1 $x2 $y2]]
set port(clk) [list metal1 [list -0.13 [expr {$vss_y - 0.165}] 0.13 [expr {$vss_y + 0.165}]]]
set port(vdd) [list metal1 [list -1.0 [expr {$vdd_y - 0.165}] 1.0 [expr {$vdd_y + 0.165}]]]
set port(vss) [list metal1 [list 0.30 [expr {$vss_y - 0.165}] $rail_gap [expr {$vss_y + 0.165}]]]

label_ports port {inp inn clk q qb vdd vss}

# Output

write_layout latch
