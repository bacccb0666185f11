# ns_switch: T-switch, middle-node clamp and C_NS clear, both sides mirrored

source [file join [file dirname [file normalize [info script]]] .. scripts magic_layout.tcl]

# Floorplan of one half, the P side, drawn left of the centre line; the N side is its mirror
#   top      vdd rail over the ntap row
#   nwell    outer PMOS (xop1, two fingers of 4 um)
#            inner PMOS (xop2) and clear PMOS (xrp), two fingers each, sharing an ns strip
#            PMOS clamp (xcp)
#   psub     series NMOS pair (xon1, xon2) beside the clear NMOS (xrn)
#            NMOS clamp (xcn)
#   bottom   vss rail over the ptap row
# Every mid diffusion sits in one column at x = 0, and mid has no metal at all: a local
# interconnect line runs down the column from the lower part of the xop1 strip to the xcn
# strip, over the whole xop2, xcp and series strips and across the gaps between the rows.
# Gates reach their nets by poly wherever a contact would crowd that line: xop2 from the xop1
# gates above it, xcp and the series pair through one poly net with its contact off the column.
# The ns, vcm and share_b lines run down the inner edge on metal1, and the single-stub control
# nets (share, clr, clr_b) and the lowest vcm and share_b stubs cross the centre on metal2.

# Drawing helpers

# Tap row under a metal1 rail 0.5 um high, centred on y
proc tap_row {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    draw locali [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    cut $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    cut mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Local interconnect up to metal2 at one point
proc land {x y} {
    cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via_x $x $y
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

# The MOS generator forces gate contacts on both ends of a multi-finger device shorter than
# 0.26 um, so the series pair is two single-finger cells that share the mid strip.
device ns_switch_outer_p pfet_01v8_lvt {w 4 l 0.7 nf 2 botc 0 viasrc +10 viadrn -40}
device ns_switch_inner_p pfet_01v8_lvt {w 2 l 0.35 nf 2 topc 0 botc 0 viasrc -30 viadrn -30}
device ns_switch_clear_p pfet_01v8_lvt {w 2 l 0.35 nf 2 topc 0 viasrc -30 viadrn -30}
device ns_switch_clamp_p pfet_01v8_lvt {w 0.42 l 0.35 nf 1 topc 0 botc 0}
device ns_switch_series_top_n nfet_01v8_lvt {w 1 l 0.15 nf 1 topc 0 botc 0 viasrc 0 viadrn 40}
device ns_switch_series_ns_n nfet_01v8_lvt {w 1 l 0.15 nf 1 topc 0 botc 0 viasrc 40 viadrn 0}
device ns_switch_clamp_n nfet_01v8_lvt {w 0.42 l 0.15 nf 1 topc 0}
device ns_switch_clear_n nfet_01v8_lvt {w 0.84 l 0.15 nf 2}

# Mid strips carry no metal (device um)
proc bare_strip {cell x y1 y2} {
    load $cell -silent
    draw_box [expr {$x - 0.145}] [expr {$y1 - 0.05}] [expr {$x + 0.145}] [expr {$y2 + 0.05}]
    erase mcon
    erase metal1
    save $cell
}

bare_strip ns_switch_outer_p 0 -2.18 1.82
bare_strip ns_switch_inner_p 0 -1.0 1.0
bare_strip ns_switch_clamp_p -0.32 -0.21 0.21
bare_strip ns_switch_clamp_n -0.22 -0.055 0.365

# The xop1 strip keeps contacts on its lower 1.5 um only. That keeps its local interconnect
# off the upper part of the two top strips, for about 0.3 fF less on mid, and adds roughly
# 0.3 kohm of p+ strip to xop1 (an estimate from the sheet resistance) against its 12.5 kohm at slow.
set y_contacts_end [expr {-2.12 + 1.42}]
load ns_switch_outer_p -silent
draw_box -0.145 $y_contacts_end 0.145 1.87
erase pdc
erase li
draw pdiff -0.145 $y_contacts_end 0.145 1.82
draw li -0.085 $y_contacts_end 0.085 [expr {$y_contacts_end + 0.08}]
save ns_switch_outer_p

# Rows, device origins in um

set y_clamp_n 1.20
set y_series_n [expr {$y_clamp_n + 1.34}]
set y_clamp_p [expr {$y_series_n + 1.36}]
set y_inner [expr {$y_clamp_p + 1.85}]
set y_outer [expr {$y_inner + 3.68}]
set y_vdd [expr {$y_outer + 2.80}]
set y_vss 0.25

# Clear NMOS column, inner lines and centre line
set x_clear_n 1.64
set x_ns 2.57
set x_vcm 3.02
set x_share_b 3.47
set x_centre 3.82
set x_left -1.76
set x_top -1.60

# Half

load ns_switch_half -silent

place ns_switch_outer_p 0 $y_outer
place ns_switch_inner_p 0 $y_inner
place ns_switch_clear_p 1.28 [expr {$y_inner - 0.18}]
place ns_switch_clamp_p 0.32 $y_clamp_p
place ns_switch_series_top_n -0.22 $y_series_n
place ns_switch_series_ns_n 0.22 $y_series_n
place ns_switch_clear_n $x_clear_n $y_series_n
place ns_switch_clamp_n 0.22 $y_clamp_n

# Wells and rails

draw nwell -1.32 [expr {$y_clamp_p - 0.52}] 2.25 [expr {$y_vdd + 0.45}]
tap_row n -1.10 2.00 $y_vdd
tap_row p -1.50 [expr {$x_centre - 0.40}] $y_vss
draw metal1 $x_left [expr {$y_vdd - 0.25}] $x_centre [expr {$y_vdd + 0.25}]
draw metal1 $x_left [expr {$y_vss - 0.25}] $x_centre [expr {$y_vss + 0.25}]

# Gates of xop1 and xop2 in one poly net: each xop1 gate runs on down into the xop2 finger
# under it, so share_b enters only at the xop1 contacts.
foreach {x1 x2} {-0.495 -0.145 0.145 0.495} {
    draw poly $x1 [expr {$y_inner + 1.0}] $x2 [expr {$y_outer - 2.18}]
}

# Gates of xcp and the series pair, all share: xcp runs down into xon2, and a bar above the
# series strips joins xon1 and carries the contact out to the right of the column.
set y_share [expr {$y_series_n + 0.70}]
draw poly 0.145 [expr {$y_series_n + 0.5}] 0.295 [expr {$y_clamp_p - 0.3}]
draw poly -0.295 [expr {$y_series_n + 0.5}] -0.145 [expr {$y_share + 0.06}]
draw poly -0.295 [expr {$y_share - 0.125}] 1.095 [expr {$y_share + 0.06}]
draw poly 0.765 [expr {$y_share - 0.135}] 1.095 [expr {$y_share + 0.135}]
draw li 0.765 [expr {$y_share - 0.085}] 1.095 [expr {$y_share + 0.085}]
cut pc 0.845 [expr {$y_share - 0.085}] 1.015 [expr {$y_share + 0.085}]

# Gates of the clear NMOS, clr
draw poly [expr {$x_clear_n + 0.165}] [expr {$y_series_n - 0.86}] [expr {$x_clear_n + 0.315}] [expr {$y_series_n - 0.42}]
draw poly [expr {$x_clear_n - 0.075}] [expr {$y_series_n - 0.86}] [expr {$x_clear_n + 0.315}] [expr {$y_series_n - 0.61}]

# Gate contact that no wire reaches, grown to metal1's minimum area
draw metal1 [expr {$x_clear_n + 0.095}] [expr {$y_series_n + 0.58}] [expr {$x_clear_n + 0.385}] [expr {$y_series_n + 0.87}]

# mid: one local interconnect line down the column

draw li -0.085 [expr {$y_clamp_n + 0.30}] 0.085 [expr {$y_outer - 2.0}]

# top: both outer strips of xop1 over the gate contacts, down the left edge to the series NMOS

foreach x {-0.99 0.99} {
    via_y $x [expr {$y_outer + 1.53}]
    draw metal2 [expr {$x - 0.13}] [expr {$y_outer + 1.37}] [expr {$x + 0.13}] [expr {$y_outer + 2.71}]
}
draw metal2 $x_left [expr {$y_outer + 2.45}] 1.12 [expr {$y_outer + 2.71}]
draw metal2 [expr {$x_top - 0.13}] [expr {$y_series_n - 0.16}] [expr {$x_top + 0.13}] [expr {$y_outer + 2.71}]
draw metal1 $x_left [expr {$y_series_n - 0.13}] -0.40 [expr {$y_series_n + 0.13}]
via_x $x_top $y_series_n

# ns: the three xop2 and xrp strips, the series NMOS and the clear NMOS

set y [expr {$y_inner + 0.97}]
foreach x [list -0.64 0.64 1.92 $x_ns] {
    via_x $x $y
}
draw metal2 -0.80 [expr {$y - 0.13}] [expr {$x_ns + 0.16}] [expr {$y + 0.13}]
set y_ns_top $y
set y [expr {$y_series_n + 0.25}]
foreach x [list 0.44 $x_clear_n $x_ns] {
    via_x $x $y
}
draw metal2 0.28 [expr {$y - 0.13}] [expr {$x_ns + 0.16}] [expr {$y + 0.13}]
draw metal1 [expr {$x_ns - 0.13}] [expr {$y - 0.16}] [expr {$x_ns + 0.13}] [expr {$y_ns_top + 0.16}]

# vcm: clear PMOS, both clamps and the clear NMOS; the NMOS clamp's stub crosses the centre

set y_vcm [expr {$y_clamp_n + 0.155}]
foreach {y xs} [list [expr {$y_inner + 0.55}] {1.28} $y_clamp_p {0.64} \
        [expr {$y_series_n - 0.25}] [list [expr {$x_clear_n - 0.48}] [expr {$x_clear_n + 0.48}]] \
        $y_vcm {0.44}] {
    foreach x [concat $xs $x_vcm] {
        via_x $x $y
    }
    set x2 [expr {$y == $y_vcm ? $x_centre : $x_vcm + 0.16}]
    draw metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
draw metal1 [expr {$x_vcm - 0.13}] [expr {$y_vcm - 0.16}] [expr {$x_vcm + 0.13}] [expr {$y_inner + 0.71}]

# share_b: xop1 contacts out along the top, the NMOS clamp's contact across the centre

draw metal1 -0.165 [expr {$y_outer + 2.025}] $x_centre [expr {$y_outer + 2.255}]
set y_share_b [expr {$y_clamp_n - 0.33}]
via_x 0.22 $y_share_b
via_x $x_share_b $y_share_b
draw metal2 0.06 [expr {$y_share_b - 0.13}] $x_centre [expr {$y_share_b + 0.13}]
draw metal1 [expr {$x_share_b - 0.13}] [expr {$y_share_b - 0.16}] [expr {$x_share_b + 0.13}] [expr {$y_outer + 2.255}]

# share: the contact beside the column

land 0.93 $y_share
draw metal2 0.77 [expr {$y_share - 0.13}] $x_centre [expr {$y_share + 0.13}]

# clr_b: lower contacts of the xrp fingers

set y_clr_b [expr {$y_inner - 1.32}]
draw metal1 0.805 [expr {$y_clr_b - 0.115}] 1.755 [expr {$y_clr_b + 0.115}]
via_x 1.60 $y_clr_b
draw metal2 1.44 [expr {$y_clr_b - 0.13}] $x_centre [expr {$y_clr_b + 0.13}]

# clr: lower contact of the clear NMOS

set y_clr [expr {$y_series_n - 0.695}]
via_x [expr {$x_clear_n - 0.24}] $y_clr
draw metal2 [expr {$x_clear_n - 0.40}] [expr {$y_clr - 0.13}] $x_centre [expr {$y_clr + 0.13}]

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
set y_ns_port [expr {$y_inner - 0.85}]
set port(top_p) [list metal2 [expr {$x_top - 0.13}] $y_top_port [expr {$x_top + 0.13}] [expr {$y_top_port + 0.5}]]
set port(top_n) [list metal2 [mirror [expr {$x_top + 0.13}]] $y_top_port [mirror [expr {$x_top - 0.13}]] [expr {$y_top_port + 0.5}]]
set port(ns_p) [list metal1 [expr {$x_ns - 0.13}] $y_ns_port [expr {$x_ns + 0.13}] [expr {$y_ns_port + 0.5}]]
set port(ns_n) [list metal1 [mirror [expr {$x_ns + 0.13}]] $y_ns_port [mirror [expr {$x_ns - 0.13}]] [expr {$y_ns_port + 0.5}]]
foreach {name layer y} [list vcm metal2 $y_vcm share metal2 $y_share share_b metal2 $y_share_b \
        clr metal2 $y_clr clr_b metal2 $y_clr_b vdd metal1 $y_vdd vss metal1 $y_vss] {
    set port($name) [list $layer [expr {$x_centre - 0.3}] [expr {$y - 0.13}] [expr {$x_centre + 0.3}] [expr {$y + 0.13}]]
}

foreach name {top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd vss} {
    lassign $port($name) layer x1 y1 x2 y2
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Output

write_layout ns_switch
