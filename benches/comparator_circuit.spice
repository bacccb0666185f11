* Comparator testbench circuit: top and ns nodes, clock, latch clock and loads

* top common mode and gain test step, halflsb from the deck
.param vtop = 0.92
.param gainstep = 2m

* supplies, the comparator on its own source so that its current can be read
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}

* top and ns nodes, each about 1.15 pF of MIM set through 50 ohm
* cycle 0 and 1 give +1 mV and -1 mV for the gain, then -, +, -, + half an LSB
vtopp srctopp 0 pwl(0 {vtop+gainstep/4} 124n {vtop+gainstep/4} 125n {vtop-gainstep/4} 249n {vtop-gainstep/4}
+ 250n {vtop-halflsb/2} 374n {vtop-halflsb/2} 375n {vtop+halflsb/2} 499n {vtop+halflsb/2}
+ 500n {vtop-halflsb/2} 624n {vtop-halflsb/2} 625n {vtop+halflsb/2})
vtopn srctopn 0 pwl(0 {vtop-gainstep/4} 124n {vtop-gainstep/4} 125n {vtop+gainstep/4} 249n {vtop+gainstep/4}
+ 250n {vtop+halflsb/2} 374n {vtop+halflsb/2} 375n {vtop-halflsb/2} 499n {vtop-halflsb/2}
+ 500n {vtop+halflsb/2} 624n {vtop+halflsb/2} 625n {vtop-halflsb/2})
rtopp srctopp top_p 50
rtopn srctopn top_n 50
rnsp vcmsrc ns_p 50
rnsn vcmsrc ns_n 50
xctopp top_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xctopn top_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsp ns_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsn ns_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* 8 MHz clock and cmp_en, 1 ns edges through 50 ohm
vclk srcclk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk srcclk clk 50
ven srcen 0 pwl(0 0 250n 0 251n {vdd})
ren srcen cmp_en 50

* latch clock as the core makes it: nor2 of clk and cmp_en inverted, then a buffer
xenb cmp_en 0 0 vddd vddd cmp_en_b sky130_fd_sc_hd__inv_1
xnor clk cmp_en_b 0 0 vddd vddd clk_nor sky130_fd_sc_hd__nor2_1
xclkbuf clk_nor 0 0 vddd vddd clk_latch sky130_fd_sc_hd__buf_2

xdut top_p top_n ns_p ns_n clk_latch q qb 0 vdda 0 comparator

* logic inputs on q and qb
xloadq q 0 0 vddd vddd q_logic sky130_fd_sc_hd__buf_1
xloadqb qb 0 0 vddd vddd qb_logic sky130_fd_sc_hd__buf_1

* AC probes on the preamp outputs, no current in the transient
iprobep 0 xdut.outp dc 0 ac 1
iproben 0 xdut.outn dc 0 ac 0
