noosar plainsar: eight levels next to the major carries with shaping off, whole circuit

.include $ROOT/benches/adc_harness.spice
.include $ROOT/tests/cases/plainsar_levels.spice
.include $ROOT/benches/eight_levels.spice

* levels for the control block
* The deck's floor(255.9) comes out 3e-14 below 255, so the control block takes the floor instead.
.csparam input1 = {level1}
.csparam input2 = {level2}
.csparam input3 = {level3}
.csparam input4 = {level4}
.csparam input5 = {level5}
.csparam input6 = {level6}
.csparam input7 = {level7}
.csparam input8 = {level8}

* shaping off, C_NS held at vcm by its clear switch
vnsen nsensrc 0 0

.control
set num_threads=1
save vdd smp_top data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
tran 1n 16.7u

let vhalf = 0.5 * mean(v(vdd))
let period = 125e-9
let misses = 0

* first sampling instant
* smp_top is high through reset, so conversion 1 starts three cycles before smp_top first falls,
* and every later conversion at a rising edge after that.
let sampled = -1
meas tran sampled when v(smp_top)=$&vhalf fall=1
let start = sampled - 3 * period

* codes, read half a cycle into each valid pulse
* An unread bit or a misplaced valid pulse adds 1000 to the count, so the figure fails even if
* the failed measure is let through. Our own messages avoid the word Error, which voids the run.
let conversion = 0
while conversion < 8
  let number = conversion + 1
  if conversion gt 0
    let start = -1
    meas tran start when v(smp_top)=$&vhalf rise=$&conversion td=$&sampled
  end
  let when = -1
  meas tran when when v(valid)=$&vhalf rise=$&number
  if (when lt 0) | (abs(when - start - 15 * period) gt 2e-9)
    echo "Unread: valid pulse $&number missing or out of place"
    let misses = misses + 1000
  end

  let tread = when + period / 2
  let code = 0
  let weight = 512
  foreach bit data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
    let bit_value = -1
    meas tran bit_value find v($bit) at=$&tread
    if bit_value < 0
      echo "Unread: no value of $bit at $&tread"
      let misses = misses + 1000
    end
    let code = code + weight * (bit_value gt vhalf)
    let weight = weight / 2
  end
  echo "code$&number = $&code"

  let expected = -1
  let expected = floor(input$&number)
  if code ne expected
    echo "Miss: code$&number is $&code, expected $&expected"
    let misses = misses + 1
  end
  let conversion = conversion + 1
end
echo "code_misses = $&misses"
.endc

.end
