noosar comparator: resolve time of a half-LSB input, supply currents, preamp gain

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/top_lsb.spice

* top common mode, half an LSB at the top nodes, gain test step
* halflsb is set before the transient from vref and the attenuation of the top-node lane.
.param vtop = 0.92
.param halflsb = 1m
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

* top-node LSB lane on its own supply
vddl vddl 0 {vdd}
vrefl lane_vref 0 {vref}
vbot lane_bot 0 dc {vref/2} ac 1
xlane lane_bot vddl vcmsrc lane_vref lane_top_p lane_top_n top_lsb_lane

* logic inputs on q and qb
xloadq q 0 0 vddd vddd q_logic sky130_fd_sc_hd__buf_1
xloadqb qb 0 0 vddd vddd qb_logic sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* LSB at the top nodes, 2 vref / 1024 times the attenuation at this corner
op
let vref_now = v(lane_vref)
set vref_text = "$&vref_now"
ac lin 1 1meg 1meg
let attenuation = (real(v(lane_top_p)) + real(v(lane_top_n))) / 2
let lsb_top = 2 * $vref_text / 1024 * attenuation
let half_value = lsb_top / 2
set attenuation_value = "$&attenuation"
set lsb_top_value = "$&lsb_top"
set half_text = "$&half_value"
alterparam halflsb = $half_text
reset

save v(clk_latch) v(q) v(qb) v(xdut.outp) v(xdut.outn) v(top_p) v(top_n) i(vdda) v(vdda)
tran 0.05n 750n

let vhalf = v(vdda)[0] / 2
let failed = 0

* preamp gain from the two idle cycles
let outdiff = v(xdut.outp) - v(xdut.outn)
let indiff = v(top_p) - v(top_n)
let outhigh = -1
let outlow = -1
let inhigh = -1
let inlow = -1
meas tran outhigh find outdiff at=120n
meas tran outlow find outdiff at=245n
meas tran inhigh find indiff at=120n
meas tran inlow find indiff at=245n
if (outhigh = -1) | (outlow = -1) | (inhigh = -1) | (inlow = -1)
  echo "Error: preamp gain measure found no value"
  let failed = 1
end

* preamp current while the latch is idle, total current while it is clocked
let idle = 1
let clocked = 1
meas tran idle avg i(vdda) from=125n to=250n
meas tran clocked avg i(vdda) from=375n to=625n
if (idle = 1) | (clocked = 1)
  echo "Error: supply current measure found no value"
  let failed = 1
end

* q rises in cycle 3, qb in cycle 4
let clkpos = -1
let clkneg = -1
let qpos = -1
let qneg = -1
meas tran clkpos when v(clk_latch)=$&vhalf rise=1 td=430n
meas tran qpos when v(q)=$&vhalf rise=1 td=430n
meas tran clkneg when v(clk_latch)=$&vhalf rise=1 td=555n
meas tran qneg when v(qb)=$&vhalf rise=1 td=555n
if (clkpos = -1) | (clkneg = -1) | (qpos = -1) | (qneg = -1)
  echo "Error: resolve measure found no crossing"
  let failed = 1
end

* decisions must be right and held through the reset phase
let qend3 = -1
let qend4 = -1
let qend2 = -1
meas tran qend2 find v(q) at=370n
meas tran qend3 find v(q) at=495n
meas tran qend4 find v(q) at=620n
if (qend2 gt vhalf) | (qend3 lt vhalf) | (qend4 gt vhalf)
  echo "Error: wrong decision for a half-LSB input"
  let failed = 1
end

if failed = 0
  let resolve_pos_ns = 1e9 * (qpos - clkpos)
  let resolve_neg_ns = 1e9 * (qneg - clkneg)
  let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)
  let preamp_gain = (outhigh - outlow) / (inhigh - inlow)
  let preamp_ua = -1e6 * idle
  let latch_ua = -1e6 * (clocked - idle)
  let top_attenuation = $attenuation_value
  let lsb_top_mv = 1e3 * $lsb_top_value
  print resolve_pos_ns resolve_neg_ns resolve_ns preamp_gain preamp_ua latch_ua
  print top_attenuation lsb_top_mv
end
.endc

.end
