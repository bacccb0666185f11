noosar comparator, drawn blocks alone: resolve time of a half-LSB input

.include $ROOT/cells/comparator.spice
.include $ROOT/benches/comparator_circuit.spice

* Half an LSB at the top nodes with an attenuation of 0.88. The whole core's lane gives 0.91 to
* 0.93 over corners (comparator and droop benches of noosar.toml), so this input is the smaller.
.param halflsb = {0.88 * vref / 1024}

.control
set num_threads=1
.endc

.include $ROOT/benches/comparator_measure.spice

.end
