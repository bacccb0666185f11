* cdac_array: split 5+5 MIM array, both sides, with C_NS

* one unit, 4 x 4 um cap_mim_m3_1 (34.4 fF at typical), capm plate on the first node
.subckt cdac_unit top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cdac_unit

* four units, each its own instance so that each draws its own mismatch
.subckt cdac_quad top bot
x1 top bot cdac_unit
x2 top bot cdac_unit
x3 top bot cdac_unit
x4 top bot cdac_unit
.ends cdac_quad

* one side of the array
.subckt cdac_side top topl ns b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vss

* MSB half on top, 16 8 4 2 1
x9a top b9 cdac_quad
x9b top b9 cdac_quad
x9c top b9 cdac_quad
x9d top b9 cdac_quad
x8a top b8 cdac_quad
x8b top b8 cdac_quad
x7a top b7 cdac_quad
x6a top b6 cdac_unit
x6b top b6 cdac_unit
x5a top b5 cdac_unit

* bridge, 2 units against 62 on topl, so exactly 1/32
* capm on topl because the bottom plate's parasitic is harmless on top but lowers the LSB half on topl
xbra topl top cdac_unit
xbrb topl top cdac_unit

* LSB half on topl, 16 8 4 2 1
x4a topl b4 cdac_quad
x4b topl b4 cdac_quad
x4c topl b4 cdac_quad
x4d topl b4 cdac_quad
x3a topl b3 cdac_quad
x3b topl b3 cdac_quad
x2a topl b2 cdac_quad
x1a topl b1 cdac_unit
x1b topl b1 cdac_unit
x0a topl b0 cdac_unit

* termination unit, samples the input, then to ground (P) or VREF (N) for 1024 weights
xta topl bt cdac_unit

* ballast of 30 units on vss keeps topl within 0.12 to 1.38 V at every code
xba topl vss cdac_quad
xbb topl vss cdac_quad
xbc topl vss cdac_quad
xbd topl vss cdac_quad
xbe topl vss cdac_quad
xbf topl vss cdac_quad
xbg topl vss cdac_quad
xbh topl vss cdac_unit
xbi topl vss cdac_unit

* C_NS, 32 units and the trim unit against C_top (32.9 units of array, switch junctions and
* the main pair's gate), which puts a at 0.4965 at typical in the coefficients bench
xna ns vss cdac_quad
xnb ns vss cdac_quad
xnc ns vss cdac_quad
xnd ns vss cdac_quad
xne ns vss cdac_quad
xnf ns vss cdac_quad
xng ns vss cdac_quad
xnh ns vss cdac_quad

* C_NS trim unit
xnt ns vss cdac_unit
.ends cdac_side

.subckt cdac_array top_p top_n topl_p topl_n ns_p ns_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss
xp top_p topl_p ns_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vss cdac_side
xn top_n topl_n ns_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss cdac_side
.ends cdac_array
