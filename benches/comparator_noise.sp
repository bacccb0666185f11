noosar comparator noise: preamp output noise referred to the top nodes, an estimate from .noise

.include $ROOT/cells/comparator.spice

.param vtop = 0.92

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}

* top pair at the top common mode, ns pair at the mid-rail
* Each node sits on about 1.15 pF of MIM as in the core, which also keeps the 50 ohm sources' noise
* out of the preamp's band.
vtopp srctopp 0 dc {vtop} ac 0.5
vtopn srctopn 0 dc {vtop} ac -0.5
rtopp srctopp top_p 50
rtopn srctopn top_n 50
rnsp vcmsrc ns_p 50
rnsn vcmsrc ns_n 50
xctopp top_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xctopn top_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsp ns_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsn ns_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* latch held in reset as the preamp's load
xclkoff vdd 0 0 vdd vdd latch_clk sky130_fd_sc_hd__inv_1

xdut top_p top_n ns_p ns_n latch_clk q qb 0 vdd 0 comparator

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is set here
option sparse

* differential gain and bandwidth
ac dec 20 1k 100g
let gain = mag(v(xdut.outp) - v(xdut.outn))
let preamp_gain = gain[0]
let bandwidth = -1
meas ac bandwidth when gain = {preamp_gain / sqrt(2)}
if bandwidth le 0
  echo "comparator_noise: no bandwidth found"
  quit 1
end
let bandwidth_mhz = bandwidth / 1e6
set gain_text = "$&preamp_gain"
set bandwidth_text = "$&bandwidth_mhz"

* Output noise from 1 kHz to 100 GHz, which holds the whole single-pole band and the flicker
* corner. The latch samples the whole output noise, so it is divided by the DC gain.
noise v(xdut.outp, xdut.outn) vtopp dec 20 1k 100g 1
let output_noise_mv = 1e3 * onoise_total
let preamp_gain = $gain_text
let bandwidth_mhz = $bandwidth_text
let noise_mv = output_noise_mv / preamp_gain
let load_noise_p = onoise_total_r.xdut.xpreamp.xloadp.rbody_thermal
let load_noise_n = onoise_total_r.xdut.xpreamp.xloadn.rbody_thermal
print preamp_gain bandwidth_mhz output_noise_mv load_noise_p load_noise_n noise_mv
.endc
.end
