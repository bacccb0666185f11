* latch: StrongARM with a set-reset hold

.subckt latch inp inn clk q qb vdd vss

* clocked tail, minimum length for a fast edge
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* LVT because the preamp output sits near 0.83 V at slow and hot. The 1 um2 devices give about 8 mV of
* offset sigma, which the preamp gain of 8 divides to 1 mV at the input.
xinp drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kickback cancellation
* Each input also sees the opposite drain through a half-width device with source and drain tied, whose
* overlap (off) and half channel (on) match the input device's Cgd. Without it the faster drain pulls its
* own input down through 105 kohm of preamp load by more than the signal, and half an LSB resolved wrong
* in the comparator bench at typical, -40 C.
xcancelp drain_n inp drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcanceln drain_p inn drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regeneration, set_b falls when inp is above inn
* small devices keep the switched charge near 0.1 pC a decision
xregnp set_b reset_b drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregnn reset_b set_b drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregpp set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregpn reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low, 62 ns is ample for minimum devices
xpreop set_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreon reset_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters
* The regenerating nodes see only these two inverters, which sit in the same state at every clock edge.
* A set-reset latch straight on those nodes loads the side that last went low with more gate channel.
* That hysteresis exceeded the 9.6 mV that half an LSB gives at the latch input (comparator bench, typical).
xsetp set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetp reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset hold, q = nor(reset, qb) and qb = nor(set, q)
* series PMOS at twice the width, enough to drive one logic input each
xqpa qstack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqpb q qb qstack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqna q reset vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xqnb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xqbpa qbstack set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqbpb qb q qbstack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqbna qb set vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xqbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends latch
