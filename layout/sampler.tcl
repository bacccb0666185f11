# sampler: bottom-plate input TGs, series poly on b9 to b7, top and topl resets, both sides mirrored

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# Floorplan of one half, the P side, in the array's own x with its top edge at y = 0; the N side
# is its mirror about the right edge
#   top edge   eleven plate pins on metal1 under the array's collectors, top_p on metal5
#   tracks     five metal1 tracks from each gate's plate strip to its plate line
#   nwell      PMOS row with its gate strip above, the top reset under top_p's via on the right
#   psub       NMOS row with its gate strip below, then the vin line
#   bottom     vdd, vss, vref and vcm rails on metal1, the four control lines on metal3 over them
#   left       series poly of b9 to b7, then the topl switch at the outer edge
# The plate lines run straight down on metal2 from the pins to the bottom edge, where the drivers
# connect. The gates of b6 to bt sit under them and reach their lines along the tracks. The gates
# of b9 to b7 sit left of the lines and feed the poly on metal2, whose array ends come back to
# the lines along the same tracks. top_p stays on metal5, over a metal4 plane on vss, down to the
# via stack on the reset drain.

# Plate lines, bp9 first
set plate_nets {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt}
set index 0
foreach net $plate_nets {
    set line($net) [expr {-2.60 + 0.52 * $index}]
    incr index
}

# Rows, um
set y_track {-0.62 -1.02 -1.42 -1.82 -2.22}
set y_ptop -2.55
set y_nbot -4.70
set y_join -4.03
set y_nwell -3.86
set y_vin -5.18
array set rail {vdd -5.75 vss -6.35 vref -6.95 vcm -7.55}
array set control {smp_top -5.68 smp_top_b -6.33 smp_bot -6.98 smp_bot_b -7.63}
set y_bottom -7.85

set x_left -23.40
set x_centre 11.40

# Transmission gates: centre, size and the side of the plate strip (+1 right, -1 left)
#   16  PMOS two fingers of W 1 sharing vin, NMOS two W 0.5 cells sharing vin
#   8   PMOS W 1, NMOS W 0.5
#   min PMOS and NMOS W 0.42
set gates {
    b9 -7.96 16  0
    b8 -6.44 8  -1
    b7 -5.24 min -1
    b6 -4.04 min 1
    b5 -2.84 min 1
    b4 -1.32 16  0
    b3  0.20 8   1
    b2  1.40 min -1
    b1  2.60 min -1
    b0  3.80 min -1
    bt  5.00 min -1
}

# Tracks of the plate runs: net, track, from x (a gate's plate strip, or a via up from metal2)
set runs {
    b6 0 -3.72   bt 0 4.68
    b7 1 -3.03   b0 1 3.48
    b8 2 -3.03   b1 2 2.28
    b5 3 -2.52
    b4 4 -1.96   b3 4 0.52   b2 4 1.08
}

# Series poly, strips 0.83 um apart with both ends at the top: segment count, segment length,
# x of the near end and the track whose height its metal2 run to the plate line takes. The
# lengths come from the extraction, which reads 7.99, 16.00 and 32.03 um for these snakes.
set strip_pitch 0.83
set resistor_top -0.40
set resistors {
    b9 2 6.01  -10.65 4
    b8 4 4.855 -12.31 2
    b7 6 5.835 -15.63 0
}
# b9_switch and its siblings leave the far ends on metal2 down to these rows
array set y_switch {b9 -2.85 b8 -3.45 b7 -4.03}

# topl switch and top reset
set x_topl -22.10
set x_reset 8.80
set y_reset -1.35

# Drawing helpers

# metal2 strap down onto a metal3 line
proc via2_at {x y} {
    draw metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vertical and horizontal wires of a given half width
proc wire_y {layer x y1 y2 {half 0.13}} {
    draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc wire_x {layer y x1 x2 {half 0.13}} {
    draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Local interconnect up to metal1 at one point
proc land {x y} {
    draw li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly contact up to metal1, the poly pad at least as wide as the gate it ends
proc gate_contact {x y {poly_half 0.175}} {
    draw poly [expr {$x - $poly_half}] [expr {$y - 0.135}] [expr {$x + $poly_half}] [expr {$y + 0.135}]
    draw li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap of the given kind in a box, its local interconnect running down to a rail on metal1
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 $y1 $x2 $y2
    draw li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    cut $contact [expr {$x1 + 0.065}] [expr {$y1 + 0.12}] [expr {$x2 - 0.065}] [expr {$y2 - 0.12}]
}

proc ntap_to_rail {x y1 y2} {
    global rail
    tap n [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $y1
    draw li [expr {$x - 0.11}] $rail(vdd) [expr {$x + 0.11}] [expr {$y2 + 0.10}]
    land $x $rail(vdd)
}

# Devices, one generator call each

file mkdir build/layout/sampler
cd build/layout/sampler
snap internal

proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        {guard 0 topc 0 botc 0} $parameters]
    save $cell
}

# The 16-unit gate splits into fingers that LVS merges again, so that no row is taller than W 1
# on the PMOS side and W 0.5 on the NMOS side.
device sampler_p16 pfet_01v8_lvt {w 1 l 0.35 nf 2}
device sampler_p8 pfet_01v8_lvt {w 1 l 0.35 nf 1}
device sampler_pmin pfet_01v8_lvt {w 0.42 l 0.35 nf 1}
device sampler_n8 nfet_01v8_lvt {w 0.5 l 0.15 nf 1}
device sampler_nmin nfet_01v8_lvt {w 0.42 l 0.15 nf 1}
# Top reset as two fingers of W 1 around one drain strip, which keeps top's diffusion small
device sampler_reset pfet_01v8_lvt {w 1 l 1 nf 2}
foreach {net count length x number} $resistors {
    device sampler_r$net res_high_po_0p35 [list w 0.35 l $length nx $count snake 1]
}

# Half

load sampler_half -silent

# Plate lines and pins

foreach net $plate_nets {
    set x $line($net)
    wire_y metal2 $x $y_bottom 0
    via_y $x -0.16
}

# Transmission gates

proc strip_positions {x size side} {
    if {$size eq "16"} {
        return [list [list [expr {$x - 0.64}] [expr {$x + 0.64}]] [list [expr {$x - 0.44}] [expr {$x + 0.44}]] $x $x]
    }
    return [list [expr {$x + 0.32 * $side}] [expr {$x + 0.22 * $side}] \
        [expr {$x - 0.32 * $side}] [expr {$x - 0.22 * $side}]]
}

# One strip of the PMOS down to the join row and one of the NMOS up to it, with the jog between
proc join_strips {xp xn p_bottom n_top} {
    global y_join
    wire_y metal1 $xp [expr {$y_join - 0.115}] $p_bottom 0.115
    wire_y metal1 $xn $n_top [expr {$y_join + 0.115}] 0.115
    draw metal1 [expr {min($xp, $xn) - 0.115}] [expr {$y_join - 0.115}] \
        [expr {max($xp, $xn) + 0.115}] [expr {$y_join + 0.115}]
}

foreach {net x size side} $gates {
    set w_p [expr {$size eq "min" ? 0.42 : 1.0}]
    set w_n [expr {$size eq "min" ? 0.42 : 0.5}]
    set p_bottom [expr {$y_ptop - $w_p}]
    set n_top [expr {$y_nbot + $w_n}]
    set y_p [expr {$y_ptop - $w_p / 2}]
    set y_n [expr {$y_nbot + $w_n / 2}]
    switch $size {
        16 {
            place sampler_p16 $x $y_p
            place sampler_n8 [expr {$x - 0.22}] $y_n
            place sampler_n8 [expr {$x + 0.22}] $y_n
        }
        8 {
            place sampler_p8 $x $y_p
            place sampler_n8 $x $y_n
        }
        min {
            place sampler_pmin $x $y_p
            place sampler_nmin $x $y_n
        }
    }
    lassign [strip_positions $x $size $side] p_plate n_plate p_vin n_vin
    foreach xp $p_plate xn $n_plate {
        join_strips $xp $xn $p_bottom $n_top
    }
    join_strips $p_vin $n_vin $p_bottom $n_top
    wire_y metal1 $n_vin [expr {$y_vin - 0.12}] $y_nbot 0.115
    set plate_strips($net) $p_plate
}

# Gate strips: PMOS gates join above their row, NMOS gates below theirs, from b9's outer
# fingers to contacts past bt
set x_first [lindex $gates 1]
set x_last [lindex $gates end-2]
set x_pbus 6.40
set x_nbus 5.90
set y_pbus [expr {$y_ptop + 0.215}]
set y_nbus [expr {$y_nbot - 0.215}]
draw poly [expr {$x_first - 0.495}] [expr {$y_pbus - 0.085}] $x_pbus [expr {$y_pbus + 0.085}]
draw poly [expr {$x_first - 0.295}] [expr {$y_nbus - 0.085}] $x_nbus [expr {$y_nbus + 0.085}]
gate_contact $x_pbus [expr {$y_pbus - 0.05}]
gate_contact $x_nbus [expr {$y_nbus - 0.05}]
via_y $x_pbus [expr {$y_pbus - 0.05}]
via_y $x_nbus [expr {$y_nbus - 0.05}]
wire_y metal2 $x_pbus $control(smp_bot_b) [expr {$y_pbus - 0.05}]
wire_y metal2 $x_nbus $control(smp_bot) [expr {$y_nbus - 0.05}]
via2_at $x_pbus $control(smp_bot_b)
via2_at $x_nbus $control(smp_bot)

# vin line under the NMOS row, from the outer edge to bt's vin strip
draw metal1 $x_left [expr {$y_vin - 0.12}] [expr {$x_last + 0.335}] [expr {$y_vin + 0.12}]

# Plate tracks

proc track_y {number} {
    global y_track
    return [lindex $y_track $number]
}

foreach {net number x} $runs {
    set y [track_y $number]
    set x_line $line($net)
    if {$x != $x_line} {
        draw metal1 [expr {min($x, $x_line)}] [expr {$y - 0.085}] [expr {max($x, $x_line)}] [expr {$y + 0.085}]
    }
    via_x $x_line $y
    if {$net in {b8 b7}} {
        via_x $x $y
    }
}

# Plate strips of b6 to bt up to their tracks
foreach {net number x} $runs {
    if {$net in {b8 b7}} {
        continue
    }
    foreach xp $plate_strips($net) {
        wire_y metal1 $xp $y_ptop [expr {[track_y $number] + 0.085}] 0.115
    }
}

# b9's two plate strips join over the gate strip
foreach xp $plate_strips(b9) {
    wire_y metal1 $xp $y_ptop -1.935 0.115
}
draw metal1 [expr {[lindex $plate_strips(b9) 0] - 0.115}] -2.165 [expr {[lindex $plate_strips(b9) 1] + 0.115}] -1.935

# Series poly, far end on the left: the near end leaves on metal2 along a track to its line, the
# far end drops on metal2 and runs right to its gate's plate strip

proc head {x} {
    global resistor_top
    draw metal1 [expr {$x - 0.185}] [expr {$resistor_top - 2.16}] [expr {$x + 0.185}] $resistor_top
    cut mcon [expr {$x - 0.085}] [expr {$resistor_top - 1.96}] [expr {$x + 0.085}] [expr {$resistor_top - 0.20}]
}

set y_drop [expr {$resistor_top - 1.95}]
foreach {net count length x_near number} $resistors {
    set x_far [expr {$x_near - ($count - 1) * $strip_pitch}]
    place sampler_r$net [expr {($x_near + $x_far) / 2}] [expr {$resistor_top - $length / 2}] v
    head $x_near
    head $x_far

    # The runs keep 0.8 um apart, since their plates already couple along the plate lines. b9
    # joins its line on metal2, the others drop to their tracks at x = -3.03.
    set y [track_y $number]
    via_x $x_near $y
    set x_end [expr {$net eq "b9" ? $line(b9) : -3.03}]
    wire_x metal2 $y $x_near $x_end
    if {$net eq "b7"} {
        wire_y metal2 $x_end [track_y 1] $y
    }

    set y_gate $y_switch($net)
    via_y $x_far $y_drop
    wire_y metal2 $x_far $y_gate $y_drop
    set x_gate [lindex $plate_strips($net) 0]
    wire_x metal2 $y_gate $x_far $x_gate
    via_x $x_gate $y_gate
}

# topl switch: topl on its left strips, vcm on its right ones

set y_p [expr {$y_ptop - 0.5}]
set y_n [expr {$y_nbot + 0.25}]
place sampler_p8 $x_topl $y_p
place sampler_n8 $x_topl $y_n
join_strips [expr {$x_topl - 0.32}] [expr {$x_topl - 0.22}] [expr {$y_ptop - 1}] [expr {$y_nbot + 0.5}]
join_strips [expr {$x_topl + 0.32}] [expr {$x_topl + 0.22}] [expr {$y_ptop - 1}] [expr {$y_nbot + 0.5}]
draw metal1 $x_left [expr {$y_join - 0.115}] [expr {$x_topl - 0.32}] [expr {$y_join + 0.115}]

# vcm from the NMOS strip down to its rail
set x_vcm [expr {$x_topl + 0.22}]
via_y $x_vcm [expr {$y_nbot + 0.17}]
wire_y metal2 $x_vcm $rail(vcm) [expr {$y_nbot + 0.17}]
via_y $x_vcm $rail(vcm)

# smp_top_b at the PMOS gate, brought out to the right past the vcm strap
set y_gate [expr {$y_ptop + 0.35}]
draw poly [expr {$x_topl - 0.175}] [expr {$y_ptop + 0.13}] [expr {$x_topl + 0.175}] $y_gate
gate_contact $x_topl $y_gate
set x_strap [expr {$x_topl + 1.00}]
draw metal1 [expr {$x_topl - 0.16}] [expr {$y_gate - 0.13}] $x_strap [expr {$y_gate + 0.13}]
via_x $x_strap $y_gate
wire_y metal2 $x_strap $control(smp_top_b) $y_gate
via2_at $x_strap $control(smp_top_b)

# smp_top at the NMOS gate, which bends out to a contact left of the device
set x_gate [expr {$x_topl - 0.85}]
set y_gate [expr {$y_nbot + 0.07}]
draw poly [expr {$x_topl - 0.075}] [expr {$y_nbot - 0.28}] [expr {$x_topl + 0.075}] [expr {$y_nbot - 0.13}]
draw poly [expr {$x_gate - 0.165}] [expr {$y_nbot - 0.28}] [expr {$x_topl + 0.075}] [expr {$y_nbot - 0.13}]
draw poly [expr {$x_gate - 0.165}] [expr {$y_nbot - 0.28}] [expr {$x_gate + 0.165}] $y_gate
gate_contact $x_gate $y_gate 0.165
via_y $x_gate $y_gate
wire_y metal2 $x_gate $control(smp_top) $y_gate
via2_at $x_gate $control(smp_top)

draw nwell [expr {$x_topl - 0.645}] [expr {$y_ptop + 0.45}] [expr {$x_topl + 1.43}] $y_nwell
ntap_to_rail [expr {$x_topl + 1.10}] [expr {$y_ptop - 0.15}] [expr {$y_ptop - 0.95}]

# Top reset: vref on both outer strips, top on the middle one

place sampler_reset $x_reset $y_reset
set reset_bottom [expr {$y_reset - 0.5}]

# Gates join under the device and leave left, clear of the drain
set y_gate [expr {$reset_bottom - 0.215}]
draw poly [expr {$x_reset - 1.145}] [expr {$y_gate - 0.085}] [expr {$x_reset + 1.145}] [expr {$y_gate + 0.085}]
set x_gate [expr {$x_reset - 1.75}]
draw poly $x_gate [expr {$y_gate - 0.085}] [expr {$x_reset - 1.145}] [expr {$y_gate + 0.085}]
gate_contact $x_gate $y_gate 0.165
via_y $x_gate $y_gate
wire_y metal2 $x_gate $control(smp_top_b) $y_gate
via2_at $x_gate $control(smp_top_b)

# vref: both sources down to a bar, then to the rail
set y_source [expr {$reset_bottom - 0.50}]
foreach dx {-1.29 1.29} {
    wire_y metal1 [expr {$x_reset + $dx}] [expr {$y_source - 0.115}] $reset_bottom 0.115
}
draw metal1 [expr {$x_reset - 1.405}] [expr {$y_source - 0.115}] [expr {$x_reset + 1.405}] [expr {$y_source + 0.115}]
via_y $x_reset $y_source
wire_y metal2 $x_reset $rail(vref) $y_source
via_y $x_reset $rail(vref)

# top: a via stack on the drain strip up to metal5
via_y $x_reset $y_reset
draw metal2 [expr {$x_reset - 0.16}] [expr {$y_reset - 0.19}] [expr {$x_reset + 0.16}] [expr {$y_reset + 0.19}]
cut via2 [expr {$x_reset - 0.14}] [expr {$y_reset - 0.14}] [expr {$x_reset + 0.14}] [expr {$y_reset + 0.14}]
via3_at $x_reset $y_reset
draw metal4 [expr {$x_reset - 0.59}] [expr {$y_reset - 0.59}] [expr {$x_reset + 0.59}] [expr {$y_reset + 0.59}]
cut via4 [expr {$x_reset - 0.59}] [expr {$y_reset - 0.59}] [expr {$x_reset + 0.59}] [expr {$y_reset + 0.59}]
set top_left 4.40
set top_entry 6.00
draw metal5 $top_left [expr {$y_reset - 0.80}] [expr {$x_reset + 0.80}] [expr {$y_reset + 0.80}]
draw metal5 $top_left [expr {$y_reset + 0.80}] $top_entry 0

# vss plane under top's metal5, open around the via stack
set plane_left 3.40
set plane_right 10.80
set plane_top -0.30
set plane_bottom -2.70
set hole_left [expr {$x_reset - 0.99}]
set hole_right [expr {$x_reset + 0.99}]
set hole_bottom [expr {$y_reset - 0.99}]
draw metal4 $plane_left $plane_bottom $hole_left $plane_top
draw metal4 $hole_right $plane_bottom $plane_right $plane_top
draw metal4 $hole_left $plane_bottom $hole_right $hole_bottom
set x_plane 10.30
via3_at $x_plane -1.50
draw metal2 [expr {$x_plane - 0.16}] -1.69 [expr {$x_plane + 0.16}] -1.31
cut via2 [expr {$x_plane - 0.14}] -1.64 [expr {$x_plane + 0.14}] -1.36
wire_y metal2 $x_plane $rail(vss) -1.50
via_y $x_plane $rail(vss)

# Wells, taps and rails

draw nwell -9.68 -2.05 7.00 $y_nwell
draw nwell 7.00 [expr {$y_reset + 0.75}] $x_centre $y_nwell
ntap_to_rail -9.35 [expr {$y_ptop - 0.05}] [expr {$y_ptop - 0.95}]
ntap_to_rail 10.85 [expr {$y_reset + 0.40}] [expr {$y_reset - 0.40}]

foreach {x1 x2} [list [expr {$x_left + 0.30}] -20.55 -9.50 [expr {$x_centre - 0.40}]] {
    set y $rail(vss)
    draw psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    draw li [expr {$x1 + 0.04}] [expr {$y - 0.11}] [expr {$x2 - 0.04}] [expr {$y + 0.11}]
    cut psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    cut mcon [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

foreach name {vdd vss vref vcm} {
    wire_x metal1 $rail($name) $x_left $x_centre 0.20
}
foreach name {smp_top smp_top_b smp_bot smp_bot_b} {
    wire_x metal3 $control($name) $x_left $x_centre 0.17
}

foreach cut $cuts {
    draw {*}$cut
}

# Rails carry their names at both ends, for the level that places the half
foreach name {vdd vss vref vcm} {
    foreach x [list $x_left [expr {$x_centre - 0.30}]] {
        box values [iu $x] [iu [expr {$rail($name) - 0.20}]] [iu [expr {$x + 0.30}]] [iu [expr {$rail($name) + 0.20}]]
        label $name c metal1
    }
}

save sampler_half

# Both sides, N mirrored about the right edge of the half

load sampler -silent
place sampler_half 0 0
place sampler_half [expr {2 * $x_centre}] 0 h

proc mirror {x} {
    global x_centre
    return [expr {2 * $x_centre - $x}]
}

# Ports, in the schematic's order

proc both_sides {p_name n_name layer x1 y1 x2 y2} {
    global port
    set port($p_name) [list $layer [list $x1 $y1 $x2 $y2]]
    set port($n_name) [list $layer [list [mirror $x2] $y1 [mirror $x1] $y2]]
}

both_sides vinp vinn metal1 $x_left [expr {$y_vin - 0.12}] [expr {$x_left + 0.30}] [expr {$y_vin + 0.12}]
both_sides top_p top_n metal5 $top_left -0.30 $top_entry 0
both_sides topl_p topl_n metal1 $x_left [expr {$y_join - 0.115}] [expr {$x_left + 0.30}] [expr {$y_join + 0.115}]
foreach net $plate_nets {
    set x $line($net)
    set suffix [string range $net 1 end]
    both_sides bp$suffix bn$suffix metal1 [expr {$x - 0.13}] -0.26 [expr {$x + 0.13}] 0
}
foreach name {smp_top smp_top_b smp_bot smp_bot_b} {
    set y $control($name)
    set port($name) [list metal3 [list [expr {$x_centre - 0.30}] [expr {$y - 0.17}] [expr {$x_centre + 0.30}] [expr {$y + 0.17}]]]
}
foreach name {vref vcm vdd vss} {
    set y $rail($name)
    set port($name) [list metal1 [list [expr {$x_centre - 0.30}] [expr {$y - 0.20}] [expr {$x_centre + 0.30}] [expr {$y + 0.20}]]]
}

set port_order {vinp vinn vref vcm top_p top_n topl_p topl_n}
foreach side {p n} {
    foreach net $plate_nets {
        lappend port_order b$side[string range $net 1 end]
    }
}
lappend port_order smp_top smp_top_b smp_bot smp_bot_b vdd vss

label_ports port $port_order

# Output

write_layout sampler
