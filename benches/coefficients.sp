noosar coefficients: two shares of known residues onto C_NS, and the preamp pair ratio

.include $ROOT/cells/comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rrefsrc vref_src vref 50
vcmsrc vcm_src 0 {vcm}
rcmsrc vcm_src vcm 50

* control inputs, vdd swing, 1 ns edges, 50 ohm each
* One clock period is 125 ns. Top is released at 375 ns and 1125 ns, the plates step half a
* cycle later, and each share is the controller's half-cycle pulse two cycles after that.
* Top is reset again one cycle after each share, so C_NS is read with no residue on top.
vclr clr_src 0 pwl(0 {vdd} 250n {vdd} 251n 0)
rclr clr_src clr_in 50
vsmp smp_src 0 pwl(0 {vdd} 375n {vdd} 376n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0
+ 1625n 0 1626n {vdd})
rsmp smp_src smp_in 50
vshare share_src 0 pwl(0 0 687.5n 0 688.5n {vdd} 750n {vdd} 751n 0
+ 1437.5n 0 1438.5n {vdd} 1500n {vdd} 1501n 0)
rshare share_src share_in 50

* plate steps: a plate is high while its input is low
* First residue: P drops b7 and b5 (5 units), N drops b7 and b6 (6 units), r1 near +1 unit.
* Second residue swaps b6 and b5, so r2 is near -1 unit. Both leave top near 0.92 V.
vstep1 step1_src 0 pwl(0 0 437.5n 0 438.5n {vdd} 937.5n {vdd} 938.5n 0)
rstep1 step1_src step1_in 50
vstep2 step2_src 0 pwl(0 0 1187.5n 0 1188.5n {vdd} 1687.5n {vdd} 1688.5n 0)
rstep2 step2_src step2_in 50
vstep12 step12_src 0 pwl(0 0 437.5n 0 438.5n {vdd} 937.5n {vdd} 938.5n 0
+ 1187.5n 0 1188.5n {vdd} 1687.5n {vdd} 1688.5n 0)
rstep12 step12_src step12_in 50

* gate drivers, kit cells on vdd
xclrb clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
xclri clr_in 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_1
xsmpb smp_in 0 0 vdd vdd smp_top sky130_fd_sc_hd__buf_2
xsmpi smp_in 0 0 vdd vdd smp_top_b sky130_fd_sc_hd__inv_2
xshb share_in 0 0 vdd vdd share sky130_fd_sc_hd__buf_2
xshi share_in 0 0 vdd vdd share_b sky130_fd_sc_hd__inv_2

* plate drivers, kit inverters on vdd, scaled with their plates
xdp7 step12_in 0 0 vdd vdd bp7 sky130_fd_sc_hd__inv_2
xdp6 step2_in 0 0 vdd vdd bp6 sky130_fd_sc_hd__inv_1
xdp5 step1_in 0 0 vdd vdd bp5 sky130_fd_sc_hd__inv_1
xdn7 step12_in 0 0 vdd vdd bn7 sky130_fd_sc_hd__inv_2
xdn6 step1_in 0 0 vdd vdd bn6 sky130_fd_sc_hd__inv_1
xdn5 step2_in 0 0 vdd vdd bn5 sky130_fd_sc_hd__inv_1

* sampler: its top and topl switches reset top and topl, its bottom gates stay open
* The plates it would sample are driven above, so its input sits at vcm.
xsmpbot 0 0 0 vdd vdd smp_bot sky130_fd_sc_hd__buf_1
xsmpboti 0 0 0 vdd vdd smp_bot_b sky130_fd_sc_hd__inv_1
xsampler vcm vcm vref vcm top_p top_n topl_p topl_n
+ 0 0 bp7 bp6 bp5 0 0 0 0 0 0
+ 0 0 bn7 bn6 bn5 0 0 0 0 0 0
+ smp_top smp_top_b smp_bot smp_bot_b vdd 0 sampler

* array, static plates on vss
xarray top_p top_n topl_p topl_n ns_p ns_n
+ 0 0 bp7 bp6 bp5 0 0 0 0 0 0
+ 0 0 bn7 bn6 bn5 0 0 0 0 0 0 0 cdac_array

xswitch top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd 0 ns_switch

* AC probes on the T-switches' middle nodes, no current in the transient
iprobemp 0 xswitch.xp.mid dc 0 ac 1
iprobemn 0 xswitch.xn.mid dc 0 ac 0

* comparator as the load of top and ns, latch held in reset as in the share cycle
xclkoff vdd 0 0 vdd vdd latch_clk sky130_fd_sc_hd__inv_1
xload top_p top_n ns_p ns_n latch_clk load_q load_qb 0 vdd 0 comparator

* second comparator for g, each pair swept in turn around the top common mode
vgmp gmp_src 0 0.92
rgmp gmp_src gmp 50
vgmn gmn_src 0 0.92
rgmn gmn_src gmn 50
vgnp gnp_src 0 0.92
rgnp gnp_src gnp 50
vgnn gnn_src 0 0.92
rgnn gnn_src gnn 50
xgain gmp gmn gnp gnn latch_clk gain_q gain_qb 0 vdd 0 comparator

.control
set num_threads=1
option reltol=1e-5
save top_p top_n ns_p ns_n xgain.outp xgain.outn xswitch.xp.mid xswitch.xn.mid
tran 0.1n 1900n

* residues just before each share, C_NS while top is held at reset
* The preamp's drains couple the top residue onto ns by 2 to 3 %, so C_NS is read with
* top at reset, where that coupling is zero. Every measure starts at a sentinel, so a
* missed event is caught below.
let vns = v(ns_p) - v(ns_n)
let vtop = v(top_p) - v(top_n)
let v0 = 1e9
let r1 = 1e9
let v1 = 1e9
let r2 = 1e9
let v2 = 1e9
let v0r = 1e9
meas tran v0 find vns at=370n
meas tran r1 find vtop at=686n
meas tran v0r find vns at=686n
meas tran v1 find vns at=1120n
meas tran r2 find vtop at=1436n
meas tran v2 find vns at=1870n
let missed = (v0 gt 1e8) + (r1 gt 1e8) + (v1 gt 1e8) + (r2 gt 1e8) + (v2 gt 1e8) + (v0r gt 1e8)
if missed gt 0
  echo "coefficients: a share measure found no event"
  quit 1
end

* V1 = a r1 + b V0 and V2 = a r2 + b V1, solved for a and b
let det = r1 * v1 - r2 * v0
let a = (v1 * v1 - v0 * v2) / det
let b = (r1 * v2 - r2 * v1) / det
set a_value = "$&a"
set b_value = "$&b"
print r1 r2 v0 v1 v2

* coupling of the residue onto ns through the preamp's drains, for the model
let top_to_ns = (v0r - v0) / r1
set coupling_value = "$&top_to_ns"
print top_to_ns

* g from the output change for the same 4 mV step on each pair
dc vgmp 0.918 0.922 0.004
let out = v(xgain.outp) - v(xgain.outn)
let main_step = out[1] - out[0]
set main_value = "$&main_step"
dc vgnp 0.918 0.922 0.004
let out = v(xgain.outp) - v(xgain.outn)
let ns_step = out[1] - out[0]
if abs($main_value) lt 1e-4
  echo "coefficients: the main pair gave no output"
  quit 1
end
let a = $a_value
let b = $b_value
let g = ns_step / $main_value
let ntf_zero = b
let residual_pole = abs(b - g * a)
print a b g ntf_zero residual_pole

* share kept by neither top nor C_NS (the middle node, less any charge the switches inject)
let mid_share = 1 - a - b
print mid_share

* The decisions see top + g (V_NS + top_to_ns top), so the loop's own ns gain is g_loop.
let g_loop = g / (1 + g * $coupling_value)
let loop_pole = abs(b - g_loop * a)
print g_loop loop_pole

* capacitance of each middle node, clamped to vcm, from 1 A of AC current into it
ac lin 1 10meg 10meg
let cap_p = 1e15 * imag(1 / v(xswitch.xp.mid)) / (2 * pi * 10e6)
set cap_p_text = "$&cap_p"
alter iprobemp acmag=0
alter iprobemn acmag=1
ac lin 1 10meg 10meg
let mid_p_ff = $cap_p_text
let mid_n_ff = 1e15 * imag(1 / v(xswitch.xn.mid)) / (2 * pi * 10e6)
print mid_p_ff mid_n_ff
.endc
.end
