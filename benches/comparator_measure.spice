* Comparator measurements: preamp gain, currents, resolve time and decisions

.control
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
  print resolve_pos_ns resolve_neg_ns resolve_ns preamp_gain preamp_ua latch_ua
end

* capacitance of each preamp output, latch in precharge, from 1 A of AC current into it
ac lin 1 10meg 10meg
let cap_p = 1e15 * imag(1 / v(xdut.outp)) / (2 * pi * 10e6)
set cap_p_text = "$&cap_p"
alter iprobep acmag=0
alter iproben acmag=1
ac lin 1 10meg 10meg
let outp_ff = $cap_p_text
let outn_ff = 1e15 * imag(1 / v(xdut.outn)) / (2 * pi * 10e6)
let out_mismatch_ff = abs(outp_ff - outn_ff)
print outp_ff outn_ff out_mismatch_ff
.endc
