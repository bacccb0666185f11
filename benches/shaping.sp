noosar shaping: three level pairs with shaping on, then again with shaping off

.include $ROOT/benches/adc_harness.spice
.include $ROOT/tests/cases/shaping_levels.spice

* input levels as differential volts
.param dif1 = {(level1-512)*lsb}
.param dif2 = {(level2-512)*lsb}
.param dif3 = {(level3-512)*lsb}
.param dif4 = {(level4-512)*lsb}
.param dif5 = {(level5-512)*lsb}
.param dif6 = {(level6-512)*lsb}

* expected codes for the control block
.csparam shaped_code1 = {shaped_code1}
.csparam shaped_code2 = {shaped_code2}
.csparam shaped_code3 = {shaped_code3}
.csparam shaped_code4 = {shaped_code4}
.csparam shaped_code5 = {shaped_code5}
.csparam shaped_code6 = {shaped_code6}
.csparam plain_code1 = {plain_code1}
.csparam plain_code2 = {plain_code2}
.csparam plain_code3 = {plain_code3}
.csparam plain_code4 = {plain_code4}
.csparam plain_code5 = {plain_code5}
.csparam plain_code6 = {plain_code6}

* Two instances of Icarus cannot share one ngspice run, so a single core converts the pairs twice.
* ns_en falls in cycle 15 of conversion 6, after its share, and C_NS stays cleared from then on.
vnsen nsensrc 0 pwl(0 {vdd} 12150n {vdd} 12151n 0)

* Each level steps in cycle 8 of the conversion before its own, as in the adc bench.
vinp inpsrc 0 pwl(0 {vcm+dif1/2}
+ 1249n {vcm+dif1/2} 1250n {vcm+dif2/2} 3249n {vcm+dif2/2} 3250n {vcm+dif3/2}
+ 5249n {vcm+dif3/2} 5250n {vcm+dif4/2} 7249n {vcm+dif4/2} 7250n {vcm+dif5/2}
+ 9249n {vcm+dif5/2} 9250n {vcm+dif6/2} 11249n {vcm+dif6/2} 11250n {vcm+dif1/2}
+ 13249n {vcm+dif1/2} 13250n {vcm+dif2/2} 15249n {vcm+dif2/2} 15250n {vcm+dif3/2}
+ 17249n {vcm+dif3/2} 17250n {vcm+dif4/2} 19249n {vcm+dif4/2} 19250n {vcm+dif5/2}
+ 21249n {vcm+dif5/2} 21250n {vcm+dif6/2})
vinn innsrc 0 pwl(0 {vcm-dif1/2}
+ 1249n {vcm-dif1/2} 1250n {vcm-dif2/2} 3249n {vcm-dif2/2} 3250n {vcm-dif3/2}
+ 5249n {vcm-dif3/2} 5250n {vcm-dif4/2} 7249n {vcm-dif4/2} 7250n {vcm-dif5/2}
+ 9249n {vcm-dif5/2} 9250n {vcm-dif6/2} 11249n {vcm-dif6/2} 11250n {vcm-dif1/2}
+ 13249n {vcm-dif1/2} 13250n {vcm-dif2/2} 15249n {vcm-dif2/2} 15250n {vcm-dif3/2}
+ 17249n {vcm-dif3/2} 17250n {vcm-dif4/2} 19249n {vcm-dif4/2} 19250n {vcm-dif5/2}
+ 21249n {vcm-dif5/2} 21250n {vcm-dif6/2})

.control
set num_threads=1
save data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
tran 1n 24.3u

let vhalf = 0.5 * vecmax(v(valid))
let misses = 0

* codes, read 100 ns after each update
* A bit that cannot be read voids the run. A wrong code or a valid pulse away from its cycle 15
* counts as a miss and is echoed without the word Error, which would void the run as well.
let conversion = 0
foreach mode shaped_code plain_code
  let index = 1
  while index < 7
    let start = 250e-9 + conversion * 2e-6
    let tread = start + 1.975e-6
    let code = 0
    let weight = 512
    foreach bit data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
      let level = -1
      meas tran level find v($bit) at=$&tread
      if level < 0
        echo "Error: no value of $bit at $&tread"
        let misses = misses + 1
      end
      let code = code + weight * (level gt vhalf)
      let weight = weight / 2
    end
    echo "$mode$&index = $&code"

    let edge = conversion + 1
    let when = -1
    meas tran when when v(valid)=$&vhalf rise=$&edge
    if (when lt start + 1.875e-6) | (when gt start + 1.88e-6)
      echo "Miss: valid pulse $&edge missing or out of place"
      let misses = misses + 1
    end

    let expected = -1
    let expected = $mode$&index
    if code ne expected
      echo "Miss: $mode$&index is $&code, expected $&expected"
      let misses = misses + 1
    end
    let index = index + 1
    let conversion = conversion + 1
  end
end
echo "code_misses = $&misses"
.endc

.end
