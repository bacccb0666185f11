noosar droop: differential C_NS change over one 2 us conversion with the share switch open

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/top_lsb.spice
.include $ROOT/benches/droop_circuit.spice

* quarter of the top-node LSB on each side of C_NS
* half is set before the transient from vref and the attenuation of the top-node lane.
.param half = 0.5m

* top-node LSB lane
vrefl lane_vref 0 {vref}
vbot lane_bot 0 dc {vref/2} ac 1
xlane lane_bot vdd vcm lane_vref lane_top_p lane_top_n top_lsb_lane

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

let top_attenuation = $attenuation_value
let lsb_top_mv = 1e3 * $lsb_top_value
print top_attenuation lsb_top_mv
.endc

.include $ROOT/benches/droop_measure.spice

.end
