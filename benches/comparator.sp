noosar comparator: resolve time of a half-LSB input, supply currents, preamp gain

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/top_lsb.spice
.include $ROOT/benches/comparator_circuit.spice

* halflsb is set before the transient from vref and the attenuation of the top-node lane
.param halflsb = 1m

* top-node LSB lane on its own supply
vddl vddl 0 {vdd}
vrefl lane_vref 0 {vref}
vbot lane_bot 0 dc {vref/2} ac 1
xlane lane_bot vddl vcmsrc lane_vref lane_top_p lane_top_n top_lsb_lane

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

let top_attenuation = $attenuation_value
let lsb_top_mv = 1e3 * $lsb_top_value
print top_attenuation lsb_top_mv
.endc

.include $ROOT/benches/comparator_measure.spice

.end
