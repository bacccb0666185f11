noosar droop: differential C_NS change over one 2 us conversion with the share switch open

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/top_lsb.spice

* quarter of the top-node LSB on each side of C_NS
* half is set before the transient from vref and the attenuation of the top-node lane.
.param half = 0.5m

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

* top-node LSB lane
vrefl lane_vref 0 {vref}
vbot lane_bot 0 dc {vref/2} ac 1
xlane lane_bot vdd vcm lane_vref lane_top_p lane_top_n top_lsb_lane

* starting charge on C_NS, released at time zero
.ic v(ns_p1)={vcm + half} v(ns_n1)={vcm - half}
.ic v(ns_p2)={vcm - half} v(ns_n2)={vcm + half}
.ic v(ns_p3)={vcm + half} v(ns_n3)={vcm - half}
.ic v(ns_p4)={vcm - half} v(ns_n4)={vcm + half}

.control
set num_threads=1
option reltol=1e-5

* LSB at the top nodes, 2 vref / 1024 times the attenuation at this corner
op
let vref_now = v(lane_vref)
set vref_text = "$&vref_now"
ac lin 1 1meg 1meg
let attenuation = (real(v(lane_top_p)) + real(v(lane_top_n))) / 2
let lsb_top = 2 * $vref_text / 1024 * attenuation
let quarter = lsb_top / 4
set attenuation_value = "$&attenuation"
set lsb_top_value = "$&lsb_top"
set quarter_text = "$&quarter"
alterparam half = $quarter_text
reset

save ns_p1 ns_n1 ns_p2 ns_n2 ns_p3 ns_n3 ns_p4 ns_n4
tran 1n 2010n 0 5n

* change from 10 ns to 2010 ns in each lane
* Every measure starts at a sentinel, so a missed event is caught below.
let missed = 0
let worst = 0
foreach lane 1 2 3 4
  let vns = v(ns_p$lane) - v(ns_n$lane)
  let start = 1e9
  let stop = 1e9
  meas tran start find vns at=10n
  meas tran stop find vns at=2010n
  if (start gt 1e8) or (stop gt 1e8)
    let missed = missed + 1
  end
  let change = abs(stop - start)
  if change gt worst
    let worst = change
  end
end
if missed gt 0
  echo "droop: a measure found no event"
  quit 1
end

* in LSB at the top node
let droop_lsb = worst / $lsb_top_value
let top_attenuation = $attenuation_value
let lsb_top_mv = 1e3 * $lsb_top_value
print droop_lsb top_attenuation lsb_top_mv
.endc
.end
