* ns_switch: T-switch from top to C_NS, middle-node clamp and C_NS clear, both sides

* One side. Device order d g s b. Diffusions are 0.29 um long where contacted alone and
* 0.28 um where two series gates share one contacted strip (half of it on each device).
.subckt ns_switch_side top ns vcm share share_b clr clr_b vdd vss

* outer TG, top to mid
* PMOS carries the share at slow (12.5 kohm at 0.92 V, ss, 1.62 V, -40 C), and L 0.7 holds the
* leakage from a top at 1.42 V into the clamped mid to 0.48 nA at ff, 1.62 V, 125 C (24 nA at L 0.35).
* The shared strip steps from its 8 um down to the inner PMOS's 4 um.
xop1 top share_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7
+ ad=2.32 as=1.12 pd=16.58 ps=4.28
* NMOS is nearly off at slow and only helps at typical and fast, so it stays small
xon1 top share mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.14 pd=2.58 ps=0.28

* inner TG, mid to ns
* Both ends stay near vcm, so this PMOS keeps L 0.35. A longer one would put more channel
* charge on C_NS and slow the share without saving any leakage.
xop2 mid share_b ns vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=0.56 as=1.16 pd=0.28 ps=8.58
xon2 mid share ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.14 as=0.29 pd=0.28 ps=2.58

* mid clamp to vcm while share is low
* Minimum devices: every femtofarad on mid shares at zero differential and lowers b.
xcp mid share vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn mid share_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C_NS clear
* With shaping off it holds ns at vcm against the kick that a saturating trial couples from the
* preamp's drains, up to 1.7 mV differential at slow, which must be gone when the next latch fires.
* W 4 gives tau near 11 ns at slow where W 1 gave 38 ns and lost codes (plainsar bench, schematic).
xrp ns clr_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS scaled with the PMOS, so the two keep their share of the clear over corners
xrn ns clr vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ns_switch_side

.subckt ns_switch top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd vss
xp top_p ns_p vcm share share_b clr clr_b vdd vss ns_switch_side
xn top_n ns_n vcm share share_b clr clr_b vdd vss ns_switch_side
.ends ns_switch
