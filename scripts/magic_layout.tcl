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
