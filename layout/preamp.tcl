# preamp: two NMOS pairs into matched poly loads, with the bias row and its resistor

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# Floorplan, bottom to top, mirrored about x = 0 except for the bias parts on the right
#   vss rail over a substrate tap
#   tail row: one 14-finger device, pairs sharing a drain, m n n d m m n (d for the bias diodes)
#   tracks: vss, bias, tailn, tailm, then the output pair split by tailm_in, then tailn_in
#   input row: dummy, 16 fingers of W 4, dummy; gates up
#   substrate tap, gate tracks g1 to g4: nsp, inp, inn, nsn
#   resistors: dummy, loadn, loadp, dummy, then the bias resistor; cut and clamp under its ends
#   vdd rail
# Input fingers, A mainp, B mainn, C nsp, D nsn. Every device has its centroid at the middle,
# and finger i on one side mirrors finger 15 - i with p and n exchanged, so outp and outn see
# the same metal. The outputs swap tracks at the axis for the same reason.
set input_pattern {A C B D B D A C D B C A C A D B}
set tail_pattern {m n n d m m n}

# Finger nets: gate, drain, source
array set finger_nets {
    A {inp outn tailm}
    B {inn outp tailm}
    C {nsp outn tailn}
    D {nsn outp tailn}
}

# Pitches and rows, um
set finger_pitch 2.20
set tail_pitch 4.29
set strip_pitch 0.83
set tail_y 3.70
set input_y 14.25
set resistor_y 21.00

# Track centres
array set track {
    vss 6.40 bias 6.95 tailn 7.50 tailm 8.05
    out_low 8.95 tailm_in 9.85 out_high 10.75 tailn_in 11.65
    nsp 17.80 inp 18.55 inn 19.30 nsn 20.05
}
set track_half 0.20
set narrow_half 0.15

# Segment lengths come from the extraction, which reads a snake 2.85 um shorter than its drawn
# segments at 7 of them and 1.37 um longer at 26, so that both land on the schematic's l
set load_count 7
set load_length 16.405
set bias_count 26
set bias_length 16.485

# Drawing helpers

# metal1 landing and via1 onto a metal2 track
proc via1_at {x y} {
    draw metal1 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    draw metal2 [expr {$x - 0.25}] [expr {$y - 0.20}] [expr {$x + 0.25}] [expr {$y + 0.20}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3_at {x y} {
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc track_line {name x1 x2 {half ""}} {
    global track track_half
    if {$half eq ""} {
        set half $track_half
    }
    set y $track($name)
    draw metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vertical metal1 strip from a device terminal to its track, with the landing there
proc stripe {x from to} {
    draw metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
}

proc stripe_to_track {x from name} {
    global track
    set y $track($name)
    set end [expr {$y < $from ? $y - 0.215 : $y + 0.215}]
    stripe $x $from $end
    via1_at $x $y
}

# Resistor terminal: mcon over the generator's poly contact, metal1 on top
proc resistor_terminal {x y1 y2} {
    draw metal1 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2
    draw mcon [expr {$x - 0.085}] [expr {$y1 + 0.20}] [expr {$x + 0.085}] [expr {$y2 - 0.20}]
}

# Devices, each in its own cell

file mkdir build/layout/preamp
cd build/layout/preamp
snap internal

proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    save $cell
}

device preamp_finger nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
device preamp_tail nfet_01v8 {w 4 l 4 nf 14 guard 0 topc 0 botc 1}
device preamp_cut pfet_01v8 {w 2 l 0.5 nf 1 guard 1 topc 0 botc 1}
device preamp_clamp nfet_01v8 {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1}
device preamp_load res_high_po_0p35 [list w 0.35 l $load_length nx $load_count snake 1 guard 0]
device preamp_bias res_high_po_0p35 [list w 0.35 l $bias_length nx $bias_count snake 1 guard 0]
# A straight strip comes out 0.155 um shorter than its l plus its two contacts
set contact 2.16
device preamp_dummy res_high_po_0p35 [list w 0.35 l [expr {$load_length - 2 * $contact + 0.155}] nx 1 guard 0]

load preamp -silent

# Substrate tap and vss rail along the bottom

set left -31.40
set right 31.40
draw metal1 $left 0.00 $right 0.80
draw psd -31.00 0.10 31.00 0.70
draw locali -30.95 0.15 30.95 0.65
draw psc -30.80 0.315 30.80 0.485
draw mcon -30.80 0.315 30.80 0.485

# Tail row

place preamp_tail 0 $tail_y
set tail_top [expr {$tail_y + 2.155}]
set tail_gate_x [expr {6.5 * $tail_pitch + 1.98}]
draw metal1 -$tail_gate_x [expr {$tail_y - 2.50}] 31.20 [expr {$tail_y - 2.005}]

for {set k 0} {$k <= 14} {incr k} {
    set x [expr {($k - 7) * $tail_pitch}]
    if {$k % 2 == 0} {
        stripe_to_track $x $tail_top vss
        continue
    }
    switch [lindex $tail_pattern [expr {($k - 1) / 2}]] {
        m {stripe_to_track $x $tail_top tailm}
        n {stripe_to_track $x $tail_top tailn}
        d {stripe_to_track $x $tail_top bias}
    }
}

# Tail tracks. The gate strap under the row reaches bias around the right end, and vss goes
# down to the rail at the left end.
track_line vss -31.20 30.40
track_line bias -0.40 31.20
draw metal2 30.80 [expr {$tail_y - 2.50}] 31.20 $track(bias)
draw via1 30.87 [expr {$tail_y - 2.38}] 31.13 [expr {$tail_y - 2.12}]
draw metal2 -31.20 0.20 -30.80 $track(vss)
via1_at -31.00 0.40

track_line tailn -21.70 25.93
track_line tailm -25.93 17.40

# tailm_in stops short of the output crossing and drops to tailm at both ends
track_line tailm_in -17.40 -1.45 $narrow_half
track_line tailm_in 1.45 17.40 $narrow_half
foreach x {-17.20 17.20} {
    draw metal2 [expr {$x - 0.20}] $track(tailm) [expr {$x + 0.20}] $track(tailm_in)
}

# tailn joins its two tracks on metal3 beside the input row
foreach x {-21.50 21.50} {
    via2_at $x $track(tailn)
    via2_at $x $track(tailn_in)
    draw metal3 [expr {$x - 0.25}] $track(tailn) [expr {$x + 0.25}] $track(tailn_in)
}

# Input row

proc finger_x {i} {
    global finger_pitch
    return [expr {($i - 7.5) * $finger_pitch}]
}

set input_bottom [expr {$input_y - 2.155}]
set input_top [expr {$input_y + 1.845}]
set pad_bottom [expr {$input_y + 2.005}]
set pad_top [expr {$input_y + 2.235}]
set gate_top [expr {$track(nsn) + 0.215}]

for {set i -1} {$i <= 16} {incr i} {
    place preamp_finger [finger_x $i] $input_y
}

# Left of the axis outn takes the high output track and outp the low one, right of it the
# reverse, so each output's metal mirrors the other's.
proc output_track {net x} {
    if {($net eq "outn") == ($x < 0)} {
        return out_high
    }
    return out_low
}

for {set i 0} {$i < 16} {incr i} {
    set x [finger_x $i]
    lassign $finger_nets([lindex $input_pattern $i]) gate drain source
    set inner [expr {$i < 8 ? 1 : -1}]
    set drain_x [expr {$x + $inner * 0.645}]
    set source_x [expr {$x - $inner * 0.645}]
    stripe_to_track $drain_x $input_bottom [output_track $drain $drain_x]
    stripe_to_track $source_x $input_bottom [expr {$source eq "tailm" ? "tailm_in" : "tailn_in"}]
    draw metal1 [expr {$x - 0.185}] $pad_bottom [expr {$x + 0.185}] $gate_top
    draw via1 [expr {$x - 0.13}] [expr {$track($gate) - 0.13}] [expr {$x + 0.13}] [expr {$track($gate) + 0.13}]
}

# Output tracks end at their outer drains, the high ones also at the two drains beside the axis.
# There outp crosses from the low track to the high one on metal3, and outn from high to low on
# metal1 along the mirror path.
set outer_end [expr {[finger_x 15] - 0.645 + 0.20}]
set inner_end [expr {[finger_x 13] - 0.645 + 0.20}]
set cross_x 1.00
set balance 0.60
set cross_end [expr {$cross_x - 0.25}]
set centre_end [expr {[finger_x 8] - 0.645 - 0.20}]
track_line out_low -$inner_end -$cross_end $narrow_half
track_line out_high $centre_end $outer_end $narrow_half
# outn's high track runs on past its last drain, to balance what outp picks up from the bias
# wiring on the right
track_line out_high [expr {-$outer_end - $balance}] -$centre_end $narrow_half
track_line out_low $cross_end $inner_end $narrow_half
via2_at -$cross_x $track(out_low)
via2_at $cross_x $track(out_high)
via1_at -$cross_x $track(out_high)
via1_at $cross_x $track(out_low)
set middle $track(tailm_in)
draw metal3 [expr {-$cross_x - 0.15}] $track(out_low) [expr {-$cross_x + 0.15}] [expr {$middle + 0.15}]
draw metal3 [expr {-$cross_x - 0.15}] [expr {$middle - 0.15}] [expr {$cross_x + 0.15}] [expr {$middle + 0.15}]
draw metal3 [expr {$cross_x - 0.15}] [expr {$middle - 0.15}] [expr {$cross_x + 0.15}] $track(out_high)
stripe -$cross_x $track(out_high) [expr {$middle - 0.115}]
draw metal1 [expr {-$cross_x - 0.115}] [expr {$middle - 0.115}] [expr {$cross_x + 0.115}] [expr {$middle + 0.115}]
stripe $cross_x [expr {$middle + 0.115}] $track(out_low)

track_line tailn_in -21.70 21.70
set gate_end [expr {[finger_x 15] + 0.30}]
foreach name {nsp inp inn nsn} {
    track_line $name -$gate_end $gate_end
}

# Substrate tap over the input row, tied to the dummies, whose three terminals go to vss
set tap_y [expr {$input_y + 2.80}]
draw psd -19.20 [expr {$tap_y - 0.25}] 19.20 [expr {$tap_y + 0.25}]
draw locali -19.15 [expr {$tap_y - 0.20}] 19.15 [expr {$tap_y + 0.20}]
draw psc -19.00 [expr {$tap_y - 0.085}] 19.00 [expr {$tap_y + 0.085}]

foreach {i outer} {-1 -1 16 1} {
    set x [finger_x $i]
    draw metal1 [expr {$x - 0.76}] [expr {$input_top - 0.30}] [expr {$x + 0.76}] $pad_top
    draw metal1 [expr {$x - 0.30}] $pad_top [expr {$x + 0.30}] [expr {$tap_y + 0.25}]
    draw mcon [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
    stripe_to_track [expr {$x + $outer * 0.645}] $input_bottom vss
    stripe [expr {$x - $outer * 0.645}] $input_bottom $input_top
}

# Loads and their dummies: one run of strips at the resistor pitch. loadp is the mirror image
# of loadn, output terminals on the outside at the bottom and vdd on the inside at the top.
set load_centre [expr {($load_count / 2.0) * $strip_pitch}]
set load_middle [expr {$resistor_y + $load_length / 2}]
place preamp_load -$load_centre $load_middle
place preamp_load $load_centre $load_middle h
set dummy_x [list [expr {($load_count + 0.5) * $strip_pitch}] [expr {($load_count + 1.5) * $strip_pitch}]]
foreach x $dummy_x {
    place preamp_dummy -$x $load_middle
    place preamp_dummy $x $load_middle
}

set resistor_top [expr {$resistor_y + $load_length}]
set vdd_bottom [expr {$resistor_top + 0.40}]
set vdd_top [expr {$vdd_bottom + 0.70}]
set out_x [expr {($load_count - 0.5) * $strip_pitch}]

foreach x [list [expr {-0.5 * $strip_pitch}] [expr {0.5 * $strip_pitch}]] {
    resistor_terminal $x [expr {$resistor_top - $contact}] $resistor_top
    draw metal1 [expr {$x - 0.175}] $resistor_top [expr {$x + 0.175}] $vdd_bottom
}

# Dummy strips bring their own contacts. They are shorted on metal1 end to end and held at vdd.
foreach x [concat $dummy_x [lmap x $dummy_x {expr {-$x}}]] {
    draw metal1 [expr {$x - 0.175}] $resistor_y [expr {$x + 0.175}] $vdd_bottom
}

# Outputs climb on metal4, which couples least to the gate tracks they cross. The climb rises
# over the source stripe of finger 10 (5 for outn), which carries only tail current, and steps
# across to the load terminal above the gate tracks.
set climb_x [expr {[finger_x 10] + 0.645}]
set step_y [expr {$resistor_y - 0.40}]
set climb_top [expr {$resistor_y + 1.20}]
set rise_y [expr {$track(out_high) + 0.50}]
foreach {net sign} {outp 1 outn -1} {
    set x [expr {$sign * $out_x}]
    set rise_x [expr {$sign * $climb_x}]
    resistor_terminal $x $resistor_y [expr {$resistor_y + $contact}]
    via1_at $x [expr {$resistor_y + 0.50}]
    draw metal2 [expr {$x - 0.25}] [expr {$resistor_y + 0.25}] [expr {$x + 0.25}] $climb_top
    via2_at $x [expr {$climb_top - 0.25}]
    via3_at $x [expr {$climb_top + 0.35}]
    draw metal3 [expr {$x - 0.25}] [expr {$climb_top - 0.50}] [expr {$x + 0.25}] [expr {$climb_top + 0.60}]
    via2_at $rise_x $track(out_high)
    via3_at $rise_x $rise_y
    draw metal3 [expr {$rise_x - 0.25}] $track(out_high) [expr {$rise_x + 0.25}] $rise_y
    draw metal4 [expr {$rise_x - 0.15}] $rise_y [expr {$rise_x + 0.15}] [expr {$step_y + 0.15}]
    draw metal4 $rise_x [expr {$step_y - 0.15}] $x [expr {$step_y + 0.15}]
    draw metal4 [expr {$x - 0.15}] [expr {$step_y - 0.15}] [expr {$x + 0.15}] [expr {$climb_top + 0.35}]
    set port($net) [list metal3 [list [expr {$x - 0.25}] [expr {$climb_top - 0.50}] [expr {$x + 0.25}] $climb_top]]
}

# Bias resistor, both ends at the bottom: bias on the left, bias_top on the right

set bias_left [expr {($load_count + 2.5) * $strip_pitch}]
set bias_right [expr {$bias_left + ($bias_count - 1) * $strip_pitch}]
place preamp_bias [expr {($bias_left + $bias_right) / 2}] [expr {$resistor_y + $bias_length / 2}]
foreach x [list $bias_left $bias_right] {
    resistor_terminal $x $resistor_y [expr {$resistor_y + $contact}]
}

# Power-down: the cut under bias_top, the clamp beside it, en_b joining their gates

set cut_x [expr {$bias_right + 0.395}]
set cut_y 18.30
set clamp_x 24.50
set clamp_y 16.50
place preamp_cut $cut_x $cut_y
place preamp_clamp $clamp_x $clamp_y

stripe $bias_right [expr {$cut_y + 1.18}] [expr {$resistor_y + 0.30}]

# cut source to its n-tap ring and to vdd down the right edge
set source_x [expr {$cut_x + 0.395}]
stripe $source_x [expr {$cut_y + 1.18}] [expr {$cut_y + 2.20}]
draw mcon [expr {$source_x - 0.085}] [expr {$cut_y + 1.57}] [expr {$source_x + 0.085}] [expr {$cut_y + 1.74}]
draw metal1 [expr {$source_x - 0.115}] [expr {$cut_y + 1.90}] 31.20 [expr {$cut_y + 2.33}]
draw via1 30.87 [expr {$cut_y + 1.985}] 31.13 [expr {$cut_y + 2.245}]
draw metal2 30.80 [expr {$cut_y + 1.85}] 31.20 [expr {($vdd_bottom + $vdd_top) / 2 + 0.20}]
via1_at 31.00 [expr {($vdd_bottom + $vdd_top) / 2}]

# clamp source to the tap over the input row and to its own ring
draw metal1 [finger_x 16] [expr {$tap_y - 0.25}] [expr {$clamp_x - 0.28}] [expr {$tap_y + 0.25}]
draw metal1 [expr {$clamp_x - 0.80}] [expr {$tap_y + 0.25}] [expr {$clamp_x - 0.28}] [expr {$clamp_y + 1.00}]
draw mcon [expr {$clamp_x - 0.635}] [expr {$clamp_y + 0.755}] [expr {$clamp_x - 0.465}] [expr {$clamp_y + 0.925}]
stripe [expr {$clamp_x - 0.395}] [expr {$clamp_y + 0.30}] [expr {$tap_y + 0.25}]

# clamp drain up to the bias route from the resistor, and down on metal3 to the bias track
set bias_route [expr {$resistor_y - 0.50}]
set drain_x [expr {$clamp_x + 0.395}]
stripe $drain_x [expr {$clamp_y + 0.30}] [expr {$bias_route + 0.30}]
draw metal1 [expr {$bias_left - 0.175}] $bias_route [expr {$drain_x + 0.115}] [expr {$bias_route + 0.30}]
draw metal1 [expr {$bias_left - 0.175}] $bias_route [expr {$bias_left + 0.175}] [expr {$resistor_y + 0.30}]
via1_at $drain_x 18.50
draw metal2 [expr {$drain_x - 0.25}] 18.25 [expr {$drain_x + 0.25}] 19.10
via2_at $drain_x 18.85
via2_at $drain_x $track(bias)
draw metal3 [expr {$drain_x - 0.25}] $track(bias) [expr {$drain_x + 0.25}] 18.85

# en_b
set en_y [expr {$clamp_y - 1.30}]
draw metal1 [expr {$clamp_x - 0.23}] $en_y [expr {$clamp_x + 0.23}] [expr {$clamp_y - 0.215}]
draw metal1 [expr {$clamp_x - 0.23}] $en_y [expr {$cut_x + 0.23}] [expr {$en_y + 0.30}]
draw metal1 [expr {$cut_x - 0.23}] $en_y [expr {$cut_x + 0.23}] [expr {$cut_y - 1.025}]

# vdd rail along the top
draw metal1 $left $vdd_bottom $right $vdd_top

# Ports, in the schematic's order

foreach name {inp inn nsp nsn} {
    set y $track($name)
    set port($name) [list metal2 [list -$gate_end [expr {$y - $track_half}] [expr {1.0 - $gate_end}] [expr {$y + $track_half}]]]
}
set port(en_b) [list metal1 [list [expr {$cut_x - 1.0}] $en_y $cut_x [expr {$en_y + 0.30}]]]
set port(vdd) [list metal1 [list $left $vdd_bottom [expr {$left + 1.0}] $vdd_top]]
set port(vss) [list metal1 [list $left 0.00 [expr {$left + 1.0}] 0.80]]

label_ports port {inp inn nsp nsn outp outn en_b vdd vss}

# Output

write_layout preamp
