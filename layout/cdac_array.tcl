# cdac_array: both sides of the split MIM array, placed from one generated unit

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# C_NS trim units, at most two (the r slots, used in the order of trim_slots)
set trim 1

# Gaps between unit plates, um. capm.11 keeps a capacitor 1.34 um from any metal3 that is not
# its own plate, which the unit's 1.66 um of plate on its pad side already gives, and a via4
# between two top plates needs 0.4 um to each (m4.5b). The pads at the centre line sit 2 um
# apart, so that the P and N lines over them can each end 0.2 um past their plates, as over
# every other pad gap, and still keep 1.6 um apart (met5.2).
set gap_pads 0.40
set gap_plates 1.20
set gap_centre 2.00
set pitch_y 5.60

# Floorplan of the P side, top row first, outer column on the left
#   9..5  MSB half on top, bottom plate b9..b5
#   B     bridge, capm on topl and plate on top
#   4..0  LSB half on topl, bottom plate b4..b0
#   t     termination, topl to bt
#   v     ballast, topl to vss
#   n     C_NS, ns to vss
#   r     trim slot, ns to vss when used, else a dummy
#   d     dummy, both plates on vss
# The MSB half is point-symmetric about b5, so a linear gradient in either direction moves no
# bit's weight, and the LSB half repeats the pattern around b0.
# A bit's metal2 track couples to the capm of every unit it passes under, about 0.013 fF a
# unit in Magic's extraction, and a middle-row unit extracts about 0.05 fF above an outer-row
# one. Bit 9 has the shortest tracks for its count, so it takes most of the middle row. This
# arrangement came from the weight of each MSB position, measured by moving b5 through them,
# and gave MSB strays within 0.04 fF in the array bench at typical.
# Ballast rows keep the LSB plates away from top and ns, dummy rows keep topl away from top
# (where it would add to the bridge) and from ns, and dummies keep the bridge's plate, on top,
# away from every bit.
set floorplan {
    "n n n n n n n n n n n"
    "n n n n n n n n n n n"
    "n n n n n r n n n n n"
    "d d d d d r d d d d d"
    "v v v v v d v v v v v"
    "4 4 3 4 3 t 2 1 4 3 4"
    "4 4 3 4 2 0 2 4 3 4 4"
    "4 3 4 1 2 d 3 4 3 4 4"
    "v v v v v B v v v v v"
    "v v v v v B v v v v v"
    "d d d d d d d d d d d"
    "8 9 7 9 9 d 6 8 8 7 9"
    "9 9 8 9 9 5 9 9 8 9 9"
    "9 7 8 8 6 d 9 9 7 9 8"
}
set trim_slots {{5 11} {5 10}}

set columns 11
set rows [llength $floorplan]
set total_columns [expr {2 * $columns + 2}]
set total_rows [expr {$rows + 2}]

# Unit geometry from the generator, um from the unit's origin, pad on the right
set plate_x 2.93
set plate_y 2.20
set cap_x -0.73
set top_right 1.075
set top_y 1.805
set pad_left 2.43
set pad_right 2.91
set pad_y 2.14
set via2_x 1.85

# Strap and track sizes, um
set strap_half 0.30
set via4_half 0.59
set metal5_half 0.80
set track_pitch 0.60
set collector_pitch 0.52

set bottom_nets {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt}

# Drawing helpers

# Columns alternate so that pads face pads and top plates face top plates, because a pad
# beside another unit's top plate couples its bit to that plate's net. The N side mirrors the P side.
proc mirrored {gx} {
    global columns total_columns
    if {$gx > $columns} {
        return [expr {![mirrored [expr {$total_columns - 1 - $gx}]]}]
    }
    return [expr {$gx % 2 == 0}]
}

set column_x {}
set x 0
for {set gx 0} {$gx < $total_columns} {incr gx} {
    lappend column_x $x
    if {$gx == $columns} {
        set gap $gap_centre
    } elseif {[mirrored $gx]} {
        set gap $gap_plates
    } else {
        set gap $gap_pads
    }
    set x [expr {$x + 2 * $plate_x + $gap}]
}

proc origin {gx gy} {
    global column_x pitch_y
    return [list [lindex $column_x $gx] [expr {$gy * $pitch_y}]]
}

proc facing {gx} {
    return [expr {[mirrored $gx] ? -1 : 1}]
}

# Paint in a slot's own frame, x measured as on the P side
proc draw_in {layer gx gy x1 y1 x2 y2} {
    lassign [origin $gx $gy] ox oy
    set sign [facing $gx]
    draw $layer [expr {$ox + $sign * $x1}] [expr {$oy + $y1}] [expr {$ox + $sign * $x2}] [expr {$oy + $y2}]
}

# Slot contents

proc side_column {side column} {
    global columns
    if {$side eq "p"} {
        return [expr {$column + 1}]
    }
    return [expr {2 * $columns - $column}]
}

set used_trim [lrange $trim_slots 0 [expr {$trim - 1}]]

proc content {column row} {
    global floorplan rows used_trim
    set code [lindex [split [lindex $floorplan [expr {$rows - 1 - $row}]]] $column]
    if {$code eq "r"} {
        return [expr {[list $column $row] in $used_trim ? "n" : "d"}]
    }
    return $code
}

proc top_net {column row} {
    switch -glob -- [content $column $row] {
        [5-9] {return top}
        [0-4] - t - v - B {return topl}
        n {return ns}
    }
    return ""
}

proc bottom_net {column row} {
    set code [content $column $row]
    switch -glob -- $code {
        [0-9] {return b$code}
        t {return bt}
        B {return top}
    }
    return vss
}

# Unit

file mkdir build/layout/cdac_array
cd build/layout/cdac_array
snap internal
load cdac_array_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4}]
save cdac_array_unit

load cdac_array -silent

# Every slot, ring included

for {set gx 0} {$gx < $total_columns} {incr gx} {
    for {set gy 0} {$gy < $total_rows} {incr gy} {
        lassign [origin $gx $gy] ox oy
        box values [iu $ox] [iu $oy] [iu $ox] [iu $oy]
        if {[mirrored $gx]} {
            getcell cdac_array_unit h child 0 0
        } else {
            getcell cdac_array_unit child 0 0
        }
    }
}

# Dummies, top plate to own pad

proc short_dummy {gx gy} {
    global top_right pad_left pad_right
    draw_in metal4 $gx $gy [expr {$top_right - 0.2}] -0.5 [expr {($pad_left + $pad_right) / 2}] 0.5
}

set last_column [expr {$total_columns - 1}]
set last_row [expr {$total_rows - 1}]
for {set gx 0} {$gx < $total_columns} {incr gx} {
    short_dummy $gx 0
    short_dummy $gx $last_row
}
for {set gy 1} {$gy < $last_row} {incr gy} {
    short_dummy 0 $gy
    short_dummy $last_column $gy
}
foreach side {p n} {
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            if {[content $column $row] eq "d"} {
                short_dummy [side_column $side $column] [expr {$row + 1}]
            }
        }
    }
}

# Ring plates joined on metal3

for {set gx 0} {$gx < $last_column} {incr gx} {
    foreach gy [list 0 $last_row] {
        lassign [origin $gx $gy] ox oy
        set next_x [lindex [origin [expr {$gx + 1}] $gy] 0]
        draw metal3 [expr {$ox + $plate_x}] [expr {$oy - $plate_y}] [expr {$next_x - $plate_x}] [expr {$oy + $plate_y}]
    }
}
for {set gy 0} {$gy < $last_row} {incr gy} {
    foreach gx [list 0 $last_column] {
        lassign [origin $gx $gy] ox oy
        draw metal3 [expr {$ox - $plate_x}] [expr {$oy + $plate_y}] [expr {$ox + $plate_x}] [expr {$oy + $pitch_y - $plate_y}]
    }
}

# Substrate taps under the ring, tied to its plates, so that the extraction's substrate is vss

proc tap {gx gy} {
    global via2_x
    set x $via2_x
    draw_in psd $gx $gy [expr {$x - 0.30}] -0.30 [expr {$x + 0.30}] 0.30
    foreach {layer half} {locali 0.25 metal1 0.25 metal2 0.25 psc 0.085 mcon 0.085 via1 0.13 via2 0.14} {
        draw_in $layer $gx $gy [expr {$x - $half}] -$half [expr {$x + $half}] $half
    }
}

for {set gx 1} {$gx < $last_column} {incr gx} {
    tap $gx 0
    tap $gx $last_row
}

# Top plates on metal4, one strap for each run of a net down a column

foreach side {p n} {
    for {set column 0} {$column < $columns} {incr column} {
        set gx [side_column $side $column]
        set row 0
        while {$row < $rows} {
            set net [top_net $column $row]
            set end $row
            while {$end + 1 < $rows && [top_net $column [expr {$end + 1}]] eq $net} {
                incr end
            }
            if {$net ne ""} {
                draw_in metal4 $gx [expr {$row + 1}] [expr {$cap_x - $strap_half}] [expr {-$plate_y}] \
                    [expr {$cap_x + $strap_half}] [expr {($end - $row) * $pitch_y + $plate_y}]
            }
            set row [expr {$end + 1}]
        }
    }
}

# Every row of units joined on metal5: metal4 into the gap on each top plate's open side, via4
# there, and metal5 along the row over every unit. Magic counts metal5 over a unit's pad and
# plate as top to that unit's own bottom plate, so every unit of every net gets the same line,
# from its via to halfway across the gap beyond its pad, and the line breaks at a dummy.

proc plate_gap_via {gx gy} {
    global plate_x gap_plates via4_half cap_x
    set x [expr {-$plate_x - $gap_plates / 2}]
    draw_in metal4 $gx $gy [expr {$x - $via4_half}] -$via4_half $cap_x $via4_half
    draw_in via4 $gx $gy [expr {$x - $via4_half}] -$via4_half [expr {$x + $via4_half}] $via4_half
}

set via_reach [expr {$plate_x + $gap_plates / 2 + $via4_half + 0.12}]
set pad_reach [expr {$plate_x + $gap_pads / 2}]

foreach side {p n} {
    set sign [expr {$side eq "p" ? 1 : -1}]
    for {set row 0} {$row < $rows} {incr row} {
        set gy [expr {$row + 1}]
        set y [expr {$gy * $pitch_y}]
        set net ""
        for {set column 0} {$column <= $columns} {incr column} {
            set unit_net [expr {$column < $columns ? [top_net $column $row] : ""}]
            if {$unit_net ne $net && $net ne ""} {
                set bounds [list [expr {min($from, $to)}] [expr {$y - $metal5_half}] \
                    [expr {max($from, $to)}] [expr {$y + $metal5_half}]]
                draw metal5 {*}$bounds
                set port(${net}_$side) [list metal5 $bounds]
            }
            set start [expr {$unit_net ne $net}]
            set net $unit_net
            if {$net eq ""} {
                continue
            }

            # the unit's own stretch, from its via to the middle of the gap beyond its pad
            set gx [side_column $side $column]
            plate_gap_via $gx $gy
            set ox [lindex [origin $gx $gy] 0]
            set ends [list [expr {$ox - [facing $gx] * $via_reach}] [expr {$ox + [facing $gx] * $pad_reach}]]
            set ends [lsort -real $ends]
            if {$sign < 0} {
                set ends [lreverse $ends]
            }
            if {$start} {
                set from [lindex $ends 0]
            }
            set to [lindex $ends 1]
        }
    }
}

# Bridge plates on top: the two pads joined on metal4, then metal4 down into the gap under the
# lower one and across to a via4 in the plate gap beside it, and metal5 from there back over
# the middle of the dummies under the bridge down to the line over the middle MSB row. The via
# sits 1.6 um below the topl line over the bridge's row (met5.2), and the metal5 keeps off the
# MSB plates beside those dummies, where it would add to their bits.

foreach side {p n} {
    set gx [side_column $side 5]
    set x [expr {-$plate_x - $gap_plates / 2}]
    set via_top [expr {-$metal5_half - 1.60 - 0.12}]
    set via_bottom [expr {$via_top - 2 * $via4_half}]
    draw_in metal4 $gx 5 $pad_left $pad_y $pad_right [expr {$pitch_y - $pad_y}]
    draw_in metal4 $gx 5 $pad_left -3.10 $pad_right 0
    draw_in metal4 $gx 5 $x -3.10 $pad_right -2.50
    draw_in metal4 $gx 5 [expr {$x - $via4_half}] $via_bottom [expr {$x + $via4_half}] $via_top
    draw_in via4 $gx 5 [expr {$x - $via4_half}] $via_bottom [expr {$x + $via4_half}] $via_top
    draw_in metal5 $gx 5 [expr {$x - $metal5_half}] [expr {$via_top + 0.12 - 2 * $metal5_half}] \
        $metal5_half [expr {$via_top + 0.12}]
    draw_in metal5 $gx 5 -$metal5_half [expr {-3 * $pitch_y}] $metal5_half [expr {$via_top + 0.12}]
}

# Bottom plates: a metal2 track for each net of a row, to a metal1 collector under the ring's
# outer column, or for vss straight up to the ring's plate

foreach side {p n} {
    set edge_gx [expr {$side eq "p" ? 0 : $last_column}]
    set sign [expr {$side eq "p" ? 1 : -1}]
    set edge_x [lindex [origin $edge_gx 0] 0]
    set index 0
    foreach net $bottom_nets {
        set collector($net) [expr {$edge_x + $sign * (-2.60 + $index * $collector_pitch)}]
        set high($net) 0
        incr index
    }
    set collector(vss) [expr {$edge_x + [facing $edge_gx] * $via2_x}]

    for {set row 0} {$row < $rows} {incr row} {
        set gy [expr {$row + 1}]
        set nets {}
        for {set column 0} {$column < $columns} {incr column} {
            set net [bottom_net $column $row]
            if {$net ne "top" && $net ni $nets} {
                lappend nets $net
            }
        }
        set offset [expr {-($track_pitch * ([llength $nets] - 1)) / 2}]
        foreach net $nets {
            set y [expr {$gy * $pitch_y + $offset}]
            for {set column 0} {$column < $columns} {incr column} {
                if {[bottom_net $column $row] ne $net} {
                    continue
                }
                set gx [side_column $side $column]
                draw_in via2 $gx $gy [expr {$via2_x - 0.14}] [expr {$offset - 0.14}] \
                    [expr {$via2_x + 0.14}] [expr {$offset + 0.14}]
                set far [expr {[lindex [origin $gx 0] 0] + [facing $gx] * $via2_x + $sign * 0.30}]
            }
            set x $collector($net)
            draw metal2 [expr {$x - $sign * 0.20}] [expr {$y - 0.15}] $far [expr {$y + 0.15}]
            if {$net eq "vss"} {
                draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            } else {
                draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                set high($net) [expr {max($high($net), $y + 0.16)}]
            }
            set offset [expr {$offset + $track_pitch}]
        }
    }

    foreach net $bottom_nets {
        set x $collector($net)
        draw metal1 [expr {$x - 0.13}] [expr {-$plate_y}] [expr {$x + 0.13}] $high($net)
        set port(b$side[string range $net 1 end]) \
            [list metal1 [list [expr {$x - 0.13}] [expr {-$plate_y}] [expr {$x + 0.13}] [expr {0.26 - $plate_y}]]]
    }
}

set port(vss) [list metal3 [list $plate_x [expr {-$plate_y}] [expr {[lindex $column_x 1] - $plate_x}] $plate_y]]

# Ports, in the schematic's order

set port_order {top_p top_n topl_p topl_n ns_p ns_n}
foreach side {p n} {
    foreach net $bottom_nets {
        lappend port_order b$side[string range $net 1 end]
    }
}
lappend port_order vss

label_ports port $port_order

# Output

write_layout cdac_array
