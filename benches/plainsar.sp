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
save data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
tran 1n 16.3u

let vhalf = 0.5 * vecmax(v(valid))
let misses = 0

* codes, read 100 ns after each update
* An unread bit or valid pulse adds 1000 to the count, so the figure fails even if the failed
* measure is let through. Our own messages avoid the word Error, which voids the run.
let conversion = 0
while conversion < 8
  let number = conversion + 1
  let start = 250e-9 + conversion * 2e-6
  let tread = start + 1.975e-6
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

  let when = -1
  meas tran when when v(valid)=$&vhalf rise=$&number
  if (when lt start + 1.875e-6) | (when gt start + 1.88e-6)
    echo "Unread: valid pulse $&number missing or out of place"
    let misses = misses + 1000
  end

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
