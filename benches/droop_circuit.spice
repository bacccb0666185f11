* Droop testbench circuit: four lanes of array, switch and comparator, C_NS charged from half

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcmsrc vcm_src vcm 50

* share and clr held low by kit cells
vlow low_src 0 0
rlow low_src low 50
xshb low 0 0 vdd vdd share sky130_fd_sc_hd__buf_2
xshi low 0 0 vdd vdd share_b sky130_fd_sc_hd__inv_2
xclrb low 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
xclri low 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_1
xclkoff vdd 0 0 vdd vdd latch_clk sky130_fd_sc_hd__inv_1

* top held at 0.30 V and 1.50 V as in the first trials, topl at vcm
vlo lo_src 0 0.3
vhi hi_src 0 1.5

* four lanes: top_p low or high, C_NS at +0.5 or -0.5 LSB
rtp1 lo_src top_p1 50
rtn1 hi_src top_n1 50
rlp1 vcm topl_p1 50
rln1 vcm topl_n1 50
xarray1 top_p1 top_n1 topl_p1 topl_n1 ns_p1 ns_n1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xswitch1 top_p1 top_n1 ns_p1 ns_n1 vcm share share_b clr clr_b vdd 0 ns_switch
xload1 top_p1 top_n1 ns_p1 ns_n1 latch_clk q1 qb1 0 vdd 0 comparator

rtp2 lo_src top_p2 50
rtn2 hi_src top_n2 50
rlp2 vcm topl_p2 50
rln2 vcm topl_n2 50
xarray2 top_p2 top_n2 topl_p2 topl_n2 ns_p2 ns_n2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xswitch2 top_p2 top_n2 ns_p2 ns_n2 vcm share share_b clr clr_b vdd 0 ns_switch
xload2 top_p2 top_n2 ns_p2 ns_n2 latch_clk q2 qb2 0 vdd 0 comparator

rtp3 hi_src top_p3 50
rtn3 lo_src top_n3 50
rlp3 vcm topl_p3 50
rln3 vcm topl_n3 50
xarray3 top_p3 top_n3 topl_p3 topl_n3 ns_p3 ns_n3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xswitch3 top_p3 top_n3 ns_p3 ns_n3 vcm share share_b clr clr_b vdd 0 ns_switch
xload3 top_p3 top_n3 ns_p3 ns_n3 latch_clk q3 qb3 0 vdd 0 comparator

rtp4 hi_src top_p4 50
rtn4 lo_src top_n4 50
rlp4 vcm topl_p4 50
rln4 vcm topl_n4 50
xarray4 top_p4 top_n4 topl_p4 topl_n4 ns_p4 ns_n4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xswitch4 top_p4 top_n4 ns_p4 ns_n4 vcm share share_b clr clr_b vdd 0 ns_switch
xload4 top_p4 top_n4 ns_p4 ns_n4 latch_clk q4 qb4 0 vdd 0 comparator

* starting charge on C_NS, released at time zero
.ic v(ns_p1)={vcm + half} v(ns_n1)={vcm - half}
.ic v(ns_p2)={vcm - half} v(ns_n2)={vcm + half}
.ic v(ns_p3)={vcm + half} v(ns_n3)={vcm - half}
.ic v(ns_p4)={vcm - half} v(ns_n4)={vcm + half}
