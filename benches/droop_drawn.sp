noosar droop, drawn blocks alone: differential C_NS change over one 2 us conversion

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/droop_circuit.spice

* Top-node LSB with an attenuation of 0.88. The whole core's lane gives 0.91 to 0.93 over
* corners (comparator and droop benches of noosar.toml), so the droop in LSB reads high.
.param lsbtop = {0.88 * 2 * vref / 1024}
.param half = {lsbtop / 4}
vlsb lsb_sense 0 {lsbtop}
rlsb lsb_sense 0 1meg

.control
set num_threads=1
option reltol=1e-5
op
let lsb_now = v(lsb_sense)
set lsb_top_value = "$&lsb_now"
.endc

.include $ROOT/benches/droop_measure.spice

.end
