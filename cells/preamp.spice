* preamp: two NMOS pairs into shared poly loads, resistor-defined bias

.subckt preamp inp inn nsp nsn outp outn en_b vdd vss

* bias reference
* About 2.7 uA at typical from (vdd - vgs) across 400 kohm. The pair currents then scale inversely with
* the poly sheet resistance, which holds the gain within 6.5 to 10.7 over corners (comparator bench).
xrbias bias_top bias vss sky130_fd_pr__res_high_po w=0.35 l=430

* power-down, en_b high: the resistor is cut at vdd and the bias node clamped to vss
* The cut drops a few mV at 2.7 uA, against 1.1 V across the resistor. With both off, the whole
* preamp draws 2.4 nA at ff, 125 C (an operating point), so L 0.5 is long enough.
xcut bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clamp only has to empty the 2 pF of tail and diode gates when en falls, about 50 ns at
* minimum width, and its leakage when off is a thousandth of the bias current.
* The bias node then recovers through 400 kohm in under 300 ns at slow (wakeup bench).
xclamp bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main tail, six units for a mirror ratio of 3 (8 uA)
* long units in moderate inversion keep vdsat near 0.15 V, under the 0.21 V left at slow, -40 C
xtailm1 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailm2 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailm3 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailm4 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailm5 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailm6 tailm bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ns tail, same six units
xtailn1 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn2 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn3 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn4 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn5 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn6 tailn bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main pair
* standard Vt for matching (3.4 mV um against 5.5 for LVT), 16 um2 a device
xmainp outn inp tailm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmainn outp inn tailm vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ns pair, a copy of the main pair so that g stays near 1
xnsp outn nsp tailn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsn outp nsn tailn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, about 105 kohm for a gain near 8 and an output tau near 4 ns at slow
xloadp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=112
xloadn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=112

.ends preamp
