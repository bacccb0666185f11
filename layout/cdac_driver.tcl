# cdac_driver: tri-state bottom-plate drivers from vref, both sides mirrored

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# Floorplan of one half, the P side, left of the centre line; the N side is its mirror
#   top      plate fan-out to the pins, which sit under the array's collectors
#   row A    vdd rail over the ntap row, PMOS stacks about the vref rail, NMOS stacks,
#            vss rail over the ptap row
#   row B    the same
#   bottom   data pins
# Devices lie on their side, gates along x, so a stack is only as wide as its W. Each PMOS stack
# is folded about a shared vref strip into two halves of its W, out strips at both ends. Each
# column holds two drivers of one size, one in each row, with the row B driver mirrored in x.
# Row A takes its input and leaves its plate left of the column, row B right of it, so the
# row B plate climbs through row A and the row A data line drops through row B on their own
# tracks. en and en_b run as poly lines along each row and cross to the centre on metal2.

# Columns from the outer edge in: size, row A bit, row B bit, and where the row A plate
# leaves (from the column's inner diffusion edge; empty for its track left of the column)
set columns {
    16  9 4 -0.40
    8   8 3 -0.40
    4   7 2 -0.30
    min 6 1 {}
    min 5 0 {}
    min t {} {}
}

# Width of each PMOS half and of the NMOS, for each size
array set width {16 {4 2} 8 {2 1} 4 {1 0.5} min {0.5 0.42}}

# Fan-out track of each plate, 1 being the lowest. A plate whose track runs within 0.4 um of
# another plate's pin lies below that pin's track.
array set track_level {9 1 2 1 t 1 7 2 6 2 0 2 8 3 5 3 1 4 3 5 4 6}
set plate_order {9 8 7 6 5 4 3 2 1 0 t}
set pin_pitch 0.52
set first_pin -2.60

# Columns, um: the innermost diffusion edge and the gap between columns
set x_inner 2.75
set column_gap 0.90

# Offsets of a row's own tracks from the diffusion edge, and of the out link inside it
set track_offset 0.21
set link_offset 0.25

# Rows, um: each row's vref strip. Strip pitch is 0.64 in a PMOS stack and 0.44 in an NMOS
# stack, and the out strips of a row are 0.9 apart for the input contact between them.
set y_vref_a -5.28
set row_pitch 6.40
set y_vref_b [expr {$y_vref_a - $row_pitch}]
set vdd_rise 1.98
set out_drop 1.28
set nmos_drop 0.90
set vss_drop 0.88
set ptap_drop 0.56
set data_drop 0.48
set y_bottom [expr {$y_vref_b - $out_drop - $nmos_drop - $vss_drop - $ptap_drop - 0.30}]

# Fan-out tracks, lowest first
set y_track_1 -2.75
set track_pitch 0.46

# Control and supply joins, and the centre line
set x_en_b 3.35
set x_en 3.80
set x_centre 4.10

# Drawing helpers

proc square {layer x y half} {
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical and horizontal metal2 lines, 0.2 um wide
proc line_y {x y1 y2 {half 0.10}} {
    draw metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc line_x {y x1 x2} {
    draw metal2 $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
}

# Poly contact up to metal2
proc gate_contact {x y} {
    draw poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    draw locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square pc $x $y 0.085
    square mcon $x $y 0.085
    via_y $x $y
}

# Tap row of the given half height under a metal1 rail, open at its inner end for the mirror
proc tap_row {kind x1 x2 y half} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    draw locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    cut $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    cut mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Contacts along a source strip of a stack, x1 to x2 its diffusion
proc strip_contacts {x1 x2 y} {
    cut mcon [expr {$x1 + 0.10}] [expr {$y - 0.085}] [expr {$x2 - 0.10}] [expr {$y + 0.085}]
}

# Devices, one generator call each

file mkdir build/layout/cdac_driver
cd build/layout/cdac_driver
snap internal

proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0} $parameters]
    save $cell
}

foreach size {16 8 4 min} {
    lassign $width($size) w_p w_n
    device cdac_driver_p$size pfet_01v8_lvt [list w $w_p l 0.35]
    device cdac_driver_n$size nfet_01v8 [list w $w_n l 0.15]
}

# Half

load cdac_driver_half -silent

set x_outer [expr {$x_inner + $column_gap}]
foreach {size bit_a bit_b exit_a} $columns {
    set x_outer [expr {$x_outer - [lindex $width($size) 0] - $column_gap}]
}
set column_x {}
set x1 $x_outer
foreach {size bit_a bit_b exit_a} $columns {
    set x2 [expr {$x1 + [lindex $width($size) 0]}]
    lappend column_x [list $x1 $x2]
    set x1 [expr {$x2 + $column_gap}]
}
set x_left [expr {$x_outer - 1.95}]

# Rails of each row
foreach row {a b} {
    set y_vref [set y_vref_$row]
    set y_vdd($row) [expr {$y_vref + $vdd_rise}]
    set y_out($row) [expr {$y_vref - $out_drop}]
    set y_vss($row) [expr {$y_out($row) - $nmos_drop - $vss_drop}]
    set y_ptap($row) [expr {$y_vss($row) - $ptap_drop}]
}

# Stacks, gates and the input contacts. A row's side is 1 where its tracks lie left of the
# column (row A) and -1 where they lie right of it (row B).

foreach {size bit_a bit_b exit_a} $columns column $column_x {
    lassign $width($size) w_p w_n
    lassign $column x1 x2

    foreach row {a b} {
        set bit [set bit_$row]
        if {$bit eq ""} {
            continue
        }
        set y_vref [set y_vref_$row]
        set y_near $y_out($row)
        set y_far [expr {$y_vref + $out_drop}]
        set y_nmos [expr {$y_near - $nmos_drop}]
        if {$row eq "a"} {
            set side 1
            set edge $x1
            set n_left [expr {$exit_a eq "" ? $x1 : $x2 - $w_n}]
            set n_edge $n_left
        } else {
            set side -1
            set edge $x2
            set n_left [expr {$x2 - $w_n}]
            set n_edge $x2
        }
        foreach dy {0.96 0.32 -0.32 -0.96} {
            place cdac_driver_p$size [expr {($x1 + $x2) / 2}] [expr {$y_vref + $dy}] 90
        }
        foreach dy {0.22 0.66} {
            place cdac_driver_n$size [expr {$n_left + $w_n / 2.0}] [expr {$y_nmos - $dy}] 90
        }
        strip_contacts $x1 $x2 $y_vref
        strip_contacts $n_left [expr {$n_left + $w_n}] $y_vss($row)

        # in: a poly bar beside the column joins the near PMOS and the NMOS gates and carries
        # the contact; the far PMOS gate joins it on local interconnect
        set x_track [expr {$edge - $side * $track_offset}]
        set bar_near [expr {$edge - $side * 0.075}]
        set bar_far [expr {$edge - $side * 0.225}]
        set y_gate [expr {$y_vref - 0.96}]
        draw poly $bar_far [expr {$y_gate - 0.175}] $edge [expr {$y_gate + 0.175}]
        set y_gate [expr {$y_nmos - 0.22}]
        draw poly $bar_far [expr {$y_gate - 0.075}] $n_edge [expr {$y_gate + 0.075}]
        draw poly $bar_far [expr {$y_gate - 0.075}] $bar_near [expr {$y_vref - 0.785}]
        set y_data [expr {$y_near - $data_drop}]
        gate_contact $x_track $y_data
        set data_x($bit) $x_track
        set data_y($bit) $y_data

        set y_gate [expr {$y_vref + 0.96}]
        set x_far_contact [expr {$edge - $side * 0.33}]
        draw poly [expr {$edge - $side * 0.495}] [expr {$y_gate - 0.175}] $edge [expr {$y_gate + 0.175}]
        square pc $x_far_contact $y_gate 0.085
        draw locali [expr {$x_far_contact - 0.085}] [expr {$y_data - 0.085}] \
            [expr {$x_far_contact + 0.085}] [expr {$y_gate + 0.165}]
        draw locali [expr {$x_far_contact + $side * 0.085}] [expr {$y_gate - 0.085}] \
            [expr {$x_far_contact - $side * 0.165}] [expr {$y_gate + 0.165}]

        # pe: the two halves' strips joined on metal2
        set x_inside [expr {$edge + $side * $link_offset}]
        foreach y [list [expr {$y_vref - 0.64}] [expr {$y_vref + 0.64}]] {
            square mcon $x_inside $y 0.085
            via_y $x_inside $y
        }
        line_y $x_inside [expr {$y_vref - 0.64}] [expr {$y_vref + 0.64}]

        # out: a local interconnect link from the NMOS to the near out strip, and both out
        # strips up to the plate's metal2. A wide row A column leaves from inside, over the
        # NMOS, which is aligned to that end.
        if {$row eq "a" && $exit_a ne ""} {
            set x_exit [expr {$x2 + $exit_a}]
            set x_link $x_exit
        } else {
            set x_exit $x_track
            set x_link $x_inside
        }
        draw locali [expr {$x_link - 0.085}] $y_nmos [expr {$x_link + 0.085}] $y_near
        foreach y [list $y_near $y_far] {
            square mcon $x_link $y 0.085
            if {$x_exit != $x_link} {
                draw metal1 [expr {min($x_exit, $x_link) - 0.13}] [expr {$y - 0.145}] \
                    [expr {max($x_exit, $x_link) + 0.13}] [expr {$y + 0.145}]
            }
            via_y $x_exit $y
        }
        set exit_x($bit) $x_exit
        set exit_y($bit) $y_near
    }
}

# en_b and en lines along the rows, each to its contact beside the inner column

set x_line [expr {$x_outer - 0.13}]
foreach row {a b} {
    set y_vref [set y_vref_$row]
    set y_en_b($row) [expr {$y_vref - 0.80}]
    set y_en($row) [expr {$y_vss($row) + 0.50}]
    foreach y [list [expr {$y_vref - 0.32}] [expr {$y_vref + 0.32}]] {
        draw poly $x_line [expr {$y - 0.175}] $x_en_b [expr {$y + 0.175}]
    }
    draw poly [expr {$x_en_b - 0.165}] $y_en_b($row) [expr {$x_en_b + 0.165}] [expr {$y_vref + 0.495}]
    gate_contact $x_en_b $y_en_b($row)
    set y [expr {$y_vss($row) + 0.22}]
    draw poly $x_line [expr {$y - 0.075}] $x_en [expr {$y + 0.075}]
    draw poly [expr {$x_en - 0.165}] [expr {$y - 0.075}] [expr {$x_en + 0.165}] $y_en($row)
    gate_contact $x_en $y_en($row)
}
line_y $x_en_b $y_en_b(b) $y_en_b(a)
line_y $x_en $y_en(b) $y_en(a)
draw metal2 $x_en_b [expr {$y_en_b(a) - 0.13}] $x_centre [expr {$y_en_b(a) + 0.13}]
draw metal2 $x_en [expr {$y_en(a) - 0.13}] $x_centre [expr {$y_en(a) + 0.13}]

# Wells, taps and rails

foreach row {a b} {
    set y_vref [set y_vref_$row]
    draw nwell $x_left [expr {$y_out($row) - 0.325}] $x_centre [expr {$y_vdd($row) + 0.43}]
    tap_row n [expr {$x_left + 0.25}] $x_centre $y_vdd($row) 0.25
    tap_row p [expr {$x_left + 0.25}] $x_centre $y_ptap($row) 0.145
    draw metal1 $x_left [expr {$y_vdd($row) - 0.25}] $x_centre [expr {$y_vdd($row) + 0.25}]
    draw metal1 $x_left [expr {$y_vref - 0.15}] $x_centre [expr {$y_vref + 0.15}]
    draw metal1 $x_left [expr {$y_ptap($row) - 0.15}] $x_centre [expr {$y_vss($row) + 0.15}]
}

# The two rails of each supply meet at the outer edge
foreach {offset y1 y2} [list 0.75 $y_vref_b $y_vref_a 1.20 $y_vdd(b) $y_vdd(a) 1.65 $y_ptap(b) $y_ptap(a)] {
    set x [expr {$x_outer - $offset}]
    line_y $x $y1 $y2 0.13
    via_y $x $y1
    via_y $x $y2
}

# Data lines down to the bottom edge; the termination's stops past the row B vdd rail, where
# the top cell ties it

foreach bit [array names data_x] {
    set y_end [expr {$bit eq "t" ? $y_vdd(b) - 0.16 : $y_bottom}]
    line_y $data_x($bit) $y_end $data_y($bit)
}

# Plates: up from the driver to the track, along it, up to the pin. A short step stays on
# metal2, a longer one runs on metal1.

foreach bit $plate_order {
    set x_pin [expr {$first_pin + [lsearch $plate_order $bit] * $pin_pitch}]
    set y [expr {$y_track_1 + ($track_level($bit) - 1) * $track_pitch}]
    set x $exit_x($bit)
    line_y $x $exit_y($bit) $y
    if {abs($x - $x_pin) < 0.6} {
        line_x $y [expr {min($x, $x_pin) - 0.10}] [expr {max($x, $x_pin) + 0.13}]
    } else {
        via_x $x $y
        via_x $x_pin $y
        draw metal1 [expr {min($x, $x_pin)}] [expr {$y - 0.10}] [expr {max($x, $x_pin)}] [expr {$y + 0.10}]
    }
    line_y $x_pin [expr {$y - 0.10}] 0
    line_y $x_pin -0.50 0 0.13
    set pin_x($bit) $x_pin
}

foreach cut $cuts {
    draw {*}$cut
}

save cdac_driver_half

# Both sides, N mirrored about the centre line

load cdac_driver -silent
place cdac_driver_half 0 0
place cdac_driver_half [expr {2 * $x_centre}] 0 h

proc mirror {x} {
    global x_centre
    return [expr {2 * $x_centre - $x}]
}

# Terminations' inputs: vdd on the P side, vss on the N side
set cuts {}
via_y $data_x(t) $y_vdd(b)
via_y [mirror $data_x(t)] $y_ptap(a)
foreach cut $cuts {
    draw {*}$cut
}

# Ports, in the schematic's order

set bits {9 8 7 6 5 4 3 2 1 0}
foreach bit $bits {
    set x $data_x($bit)
    set port(db$bit) [list metal2 [list [expr {$x - 0.10}] $y_bottom [expr {$x + 0.10}] [expr {$y_bottom + 0.5}]]]
    set port(d$bit) [list metal2 [list [mirror [expr {$x + 0.10}]] $y_bottom [mirror [expr {$x - 0.10}]] [expr {$y_bottom + 0.5}]]]
}
foreach bit [concat $bits t] {
    set x $pin_x($bit)
    set port(bp$bit) [list metal2 [list [expr {$x - 0.13}] -0.5 [expr {$x + 0.13}] 0]]
    set port(bn$bit) [list metal2 [list [mirror [expr {$x + 0.13}]] -0.5 [mirror [expr {$x - 0.13}]] 0]]
}
foreach {name y} [list en $y_en(a) en_b $y_en_b(a)] {
    set port($name) [list metal2 [list [expr {$x_centre - 0.3}] [expr {$y - 0.13}] [expr {$x_centre + 0.3}] [expr {$y + 0.13}]]]
}
foreach {name y half} [list vref $y_vref_a 0.15 vdd $y_vdd(a) 0.25 vss $y_ptap(a) 0.15] {
    set port($name) [list metal1 [list $x_left [expr {$y - $half}] [expr {$x_left + 0.5}] [expr {$y + $half}]]]
}

label_ports port [concat [lmap bit $bits {string cat d $bit}] [lmap bit $bits {string cat db $bit}] \
    en en_b [lmap bit [concat $bits t] {string cat bp $bit}] [lmap bit [concat $bits t] {string cat bn $bit}] \
    vref vdd vss]

# Output

write_layout cdac_driver
