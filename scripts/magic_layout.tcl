# Drawing helpers of the Magic layout scripts, in um on Magic's internal 0.005 um grid

proc iu {um} {
    return [expr {round($um * 200)}]
}

proc draw_box {x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
}

proc draw {layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts are queued by cut and painted last, after every wire, so that no wire paints over one
set cuts {}

proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

# via1 for a metal run along x, and along y
proc via_x {x y} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_y {x y} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Places a subcell with its origin at x y, optionally turned (h, v, 90 and so on)
proc place {cell x y {orientation ""}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Labels each port in the given order; each entry of the array is {layer {x1 y1 x2 y2}}
proc label_ports {array_name order} {
    upvar 1 $array_name port
    foreach name $order {
        lassign $port($name) layer bounds
        box values {*}[lmap value $bounds {iu $value}]
        label $name c $layer
        port make
    }
}

# Saves the top cell and writes its GDS beside the cell folder
proc write_layout {name} {
    select top cell
    save $name
    gds write ../$name.gds
    quit -noprompt
}
