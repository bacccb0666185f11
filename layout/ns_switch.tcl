# ns_switch: T-switch, middle-node clamp and C_NS clear, both sides mirrored

# Floorplan of one half, the P side, drawn left of the centre line; the N side is its mirror
#   top      vdd rail over the ntap row
#   nwell    outer PMOS (xop1, two fingers of 4 um)
#            inner PMOS and clear PMOS in one four-finger row (xop2, xrp)
#            PMOS clamp (xcp)
#   psub     series NMOS pair (xon1, xon2) beside the clear NMOS (xrn)
#            NMOS clamp (xcn)
#   bottom   vss rail over the ptap row
# Every mid diffusion sits on one vertical spine at x = 0: the middle strip of xop1, of the
# xop2 fingers and of the series NMOS pair, and one end strip of each clamp. xop1 and xop2
# join on metal1 between their gate columns, the rest on a narrow metal2 spine.
# The ns, vcm and share_b lines run down the inner edge on metal1, and the single-stub control
# nets (share, clr, clr_b) and the lowest vcm and share_b stubs cross the centre on metal2.

# Drawing helpers

proc iu {um} {
    return [expr {round($um * 200)}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted last, after every wire, so that no wire paints over one
set cuts {}

proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

# via1 for a metal2 run along x, and along y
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

# Tap row under a metal1 rail 0.5 um high, centred on y
proc tap_row {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    draw locali [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    cut $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    cut mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc place {cell x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0
}

# Devices, one generator call each

file mkdir build/layout/ns_switch
cd build/layout/ns_switch
snap internal

proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        {guard 0} $parameters]
    save $cell
}

# Strips on and beside mid carry metal1 only where a wire lands (viasrc, viadrn), so that the
# long strip edges next to mid couple through local interconnect alone. The clamps keep
# contacts on both ends of the gate, because the generator widens a 0.42 um device to about
# 0.6 um when one end is left out.
device ns_switch_outer_p pfet_01v8_lvt {w 4 l 0.7 nf 2 botc 0 viasrc +10 viadrn -40}
device ns_switch_inner_p pfet_01v8_lvt {w 2 l 0.35 nf 4 topc 0 viasrc -30 viadrn -30}
device ns_switch_clamp_p pfet_01v8_lvt {w 0.42 l 0.35 nf 1}
device ns_switch_series_n nfet_01v8_lvt {w 1 l 0.15 nf 2 viasrc 40}
device ns_switch_clamp_n nfet_01v8_lvt {w 0.42 l 0.15 nf 1}
device ns_switch_clear_n nfet_01v8_lvt {w 0.84 l 0.15 nf 2}

# Rows, device origins in um

set y_clamp_n 1.35
set y_series_n [expr {$y_clamp_n + 1.80}]
set y_clamp_p [expr {$y_series_n + 1.70}]
set y_inner [expr {$y_clamp_p + 2.25}]
set y_outer [expr {$y_inner + 3.86}]
set y_vdd [expr {$y_outer + 2.80}]
set y_vss 0.25

# Inner lines and centre line
set x_ns 2.45
set x_vcm 2.90
set x_share_b 3.35
set x_centre 3.70
set x_left -1.76
set x_top -1.60

# Half

load ns_switch_half -silent

place ns_switch_outer_p 0 $y_outer
place ns_switch_inner_p 0.64 $y_inner
place ns_switch_clamp_p 0.32 $y_clamp_p
place ns_switch_series_n 0 $y_series_n
place ns_switch_clear_n 1.52 $y_series_n
place ns_switch_clamp_n 0.22 $y_clamp_n

# Wells and rails

draw nwell -1.32 [expr {$y_clamp_p - 0.71}] 2.25 [expr {$y_vdd + 0.45}]
tap_row n -1.10 2.00 $y_vdd
tap_row p -1.50 3.30 $y_vss
draw metal1 $x_left [expr {$y_vdd - 0.25}] $x_centre [expr {$y_vdd + 0.25}]
draw metal1 $x_left [expr {$y_vss - 0.25}] $x_centre [expr {$y_vss + 0.25}]

# Gates of xop1 and xop2 in one poly net: each xop1 gate runs on down into the xop2 finger
# under it, so share_b enters only at the xop1 contacts.
foreach {x1 x2} {-0.495 -0.145 0.145 0.495} {
    draw poly $x1 [expr {$y_inner + 1.18}] $x2 [expr {$y_outer - 2.18}]
}

# Gates of the series pair to each other and to the PMOS clamp, all share
draw poly -0.315 [expr {$y_series_n + 0.50}] -0.165 [expr {$y_series_n + 0.94}]
draw poly -0.315 [expr {$y_series_n + 0.69}] 0.075 [expr {$y_series_n + 0.94}]
draw poly 0.145 [expr {$y_series_n + 0.94}] 0.405 [expr {$y_clamp_p - 0.695}]

# Gates of the clear NMOS, clr
draw poly 1.205 [expr {$y_series_n + 0.42}] 1.355 [expr {$y_series_n + 0.86}]
draw poly 1.205 [expr {$y_series_n + 0.61}] 1.595 [expr {$y_series_n + 0.86}]

# Gate contacts that no wire reaches, grown to metal1's minimum area
draw metal1 -0.475 [expr {$y_inner - 1.315}] -0.165 [expr {$y_inner - 1.025}]
draw metal1 0.165 [expr {$y_inner - 1.315}] 0.475 [expr {$y_inner - 1.025}]
draw metal1 0.165 [expr {$y_series_n + 0.89}] 0.385 [expr {$y_clamp_p - 0.645}]
draw metal1 -0.385 [expr {$y_series_n - 0.95}] -0.095 [expr {$y_series_n - 0.66}]
draw metal1 1.135 [expr {$y_series_n - 0.87}] 1.425 [expr {$y_series_n - 0.58}]
draw metal1 0.075 [expr {$y_clamp_n + 0.37}] 0.365 [expr {$y_clamp_n + 0.66}]

# mid

draw metal1 -0.115 [expr {$y_inner + 1.0}] 0.115 [expr {$y_outer - 1.9}]
set spine {}
foreach y [list [expr {$y_inner + 0.70}] $y_clamp_p $y_series_n $y_clamp_n] {
    via_y 0 $y
    lappend spine $y
}
draw metal2 -0.07 [lindex $spine end] 0.07 [lindex $spine 0]

# top: both outer strips of xop1 over the gate contacts, down the left edge to the series NMOS

foreach x {-0.99 0.99} {
    via_y $x [expr {$y_outer + 1.53}]
    draw metal2 [expr {$x - 0.13}] [expr {$y_outer + 1.37}] [expr {$x + 0.13}] [expr {$y_outer + 2.71}]
}
draw metal2 $x_left [expr {$y_outer + 2.45}] 1.12 [expr {$y_outer + 2.71}]
draw metal2 [expr {$x_top - 0.13}] [expr {$y_series_n - 0.16}] [expr {$x_top + 0.13}] [expr {$y_outer + 2.71}]
draw metal1 $x_left [expr {$y_series_n - 0.13}] -0.48 [expr {$y_series_n + 0.13}]
via_x $x_top $y_series_n

# ns: the three xop2 and xrp strips, the series NMOS and the clear NMOS

set y [expr {$y_inner + 1.15}]
foreach x [list -0.64 0.64 1.92 $x_ns] {
    via_x $x $y
}
draw metal2 -0.80 [expr {$y - 0.13}] [expr {$x_ns + 0.16}] [expr {$y + 0.13}]
set y [expr {$y_series_n + 0.25}]
foreach x [list 0.48 1.52 $x_ns] {
    via_x $x $y
}
draw metal2 0.32 [expr {$y - 0.13}] [expr {$x_ns + 0.16}] [expr {$y + 0.13}]
draw metal1 [expr {$x_ns - 0.13}] [expr {$y - 0.16}] [expr {$x_ns + 0.13}] [expr {$y_inner + 1.31}]

# vcm: clear PMOS, both clamps and the clear NMOS; the NMOS clamp's stub crosses the centre

foreach {y xs} [list [expr {$y_inner + 0.70}] {1.28} $y_clamp_p {0.64} \
        [expr {$y_series_n - 0.25}] {1.04 2.00} $y_clamp_n {0.44}] {
    foreach x [concat $xs $x_vcm] {
        via_x $x $y
    }
    set x2 [expr {$y == $y_clamp_n ? $x_centre : $x_vcm + 0.16}]
    draw metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
draw metal1 [expr {$x_vcm - 0.13}] [expr {$y_clamp_n - 0.16}] [expr {$x_vcm + 0.13}] [expr {$y_inner + 0.86}]

# share_b: xop1 contacts out along the top, the NMOS clamp's lower contact across the centre

draw metal1 -0.165 [expr {$y_outer + 2.025}] $x_centre [expr {$y_outer + 2.255}]
set y [expr {$y_clamp_n - 0.485}]
via_x 0.22 $y
via_x $x_share_b $y
draw metal2 0.06 [expr {$y - 0.13}] $x_centre [expr {$y + 0.13}]
draw metal1 [expr {$x_share_b - 0.13}] [expr {$y - 0.16}] [expr {$x_share_b + 0.13}] [expr {$y_outer + 2.255}]

# share: upper contact of the PMOS clamp

set y [expr {$y_clamp_p + 0.53}]
via_x 0.43 $y
draw metal2 0.27 [expr {$y - 0.13}] $x_centre [expr {$y + 0.13}]

# clr_b: lower contacts of the xrp fingers

set y [expr {$y_inner - 1.14}]
draw metal1 0.805 [expr {$y_inner - 1.255}] 1.755 [expr {$y_inner - 1.025}]
via_x 1.60 $y
draw metal2 1.44 [expr {$y - 0.13}] $x_centre [expr {$y + 0.13}]

# clr: upper contact of the clear NMOS

set y [expr {$y_series_n + 0.695}]
via_x 1.76 $y
draw metal2 1.60 [expr {$y - 0.13}] $x_centre [expr {$y + 0.13}]

foreach cut $cuts {
    draw {*}$cut
}

save ns_switch_half

# Both sides, N mirrored about the centre line

load ns_switch -silent
place ns_switch_half 0 0
box values [iu [expr {2 * $x_centre}]] 0 [iu [expr {2 * $x_centre}]] 0
getcell ns_switch_half h child 0 0

proc mirror {x} {
    global x_centre
    return [expr {2 * $x_centre - $x}]
}

# Ports, in the schematic's order

set y_top_port [expr {$y_inner - 0.5}]
set y_ns_port [expr {$y_clamp_p - 0.6}]
set port(top_p) [list metal2 [expr {$x_top - 0.13}] $y_top_port [expr {$x_top + 0.13}] [expr {$y_top_port + 0.5}]]
set port(top_n) [list metal2 [mirror [expr {$x_top + 0.13}]] $y_top_port [mirror [expr {$x_top - 0.13}]] [expr {$y_top_port + 0.5}]]
set port(ns_p) [list metal1 [expr {$x_ns - 0.13}] $y_ns_port [expr {$x_ns + 0.13}] [expr {$y_ns_port + 0.5}]]
set port(ns_n) [list metal1 [mirror [expr {$x_ns + 0.13}]] $y_ns_port [mirror [expr {$x_ns - 0.13}]] [expr {$y_ns_port + 0.5}]]
foreach {name layer y} [list vcm metal2 $y_clamp_n share metal2 [expr {$y_clamp_p + 0.53}] \
        share_b metal2 [expr {$y_clamp_n - 0.485}] clr metal2 [expr {$y_series_n + 0.695}] \
        clr_b metal2 [expr {$y_inner - 1.14}] vdd metal1 $y_vdd vss metal1 $y_vss] {
    set port($name) [list $layer [expr {$x_centre - 0.3}] [expr {$y - 0.13}] [expr {$x_centre + 0.3}] [expr {$y + 0.13}]]
}

foreach name {top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd vss} {
    lassign $port($name) layer x1 y1 x2 y2
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Output

select top cell
save ns_switch
gds write ../ns_switch.gds
quit -noprompt
