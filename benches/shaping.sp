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
* ns_en falls after the share of conversion 6 and before the first decision of conversion 7 for a
* first conversion anywhere from 250 to 625 ns, and C_NS stays cleared from then on.
vnsen nsensrc 0 pwl(0 {vdd} 12560n {vdd} 12561n 0)

* Each level steps 1.65 us after the one before it, as in the adc bench.
vinp inpsrc 0 pwl(0 {vcm+dif1/2}
+ 1649n {vcm+dif1/2} 1650n {vcm+dif2/2} 3649n {vcm+dif2/2} 3650n {vcm+dif3/2}
+ 5649n {vcm+dif3/2} 5650n {vcm+dif4/2} 7649n {vcm+dif4/2} 7650n {vcm+dif5/2}
+ 9649n {vcm+dif5/2} 9650n {vcm+dif6/2} 11649n {vcm+dif6/2} 11650n {vcm+dif1/2}
+ 13649n {vcm+dif1/2} 13650n {vcm+dif2/2} 15649n {vcm+dif2/2} 15650n {vcm+dif3/2}
+ 17649n {vcm+dif3/2} 17650n {vcm+dif4/2} 19649n {vcm+dif4/2} 19650n {vcm+dif5/2}
+ 21649n {vcm+dif5/2} 21650n {vcm+dif6/2})
vinn innsrc 0 pwl(0 {vcm-dif1/2}
+ 1649n {vcm-dif1/2} 1650n {vcm-dif2/2} 3649n {vcm-dif2/2} 3650n {vcm-dif3/2}
+ 5649n {vcm-dif3/2} 5650n {vcm-dif4/2} 7649n {vcm-dif4/2} 7650n {vcm-dif5/2}
+ 9649n {vcm-dif5/2} 9650n {vcm-dif6/2} 11649n {vcm-dif6/2} 11650n {vcm-dif1/2}
+ 13649n {vcm-dif1/2} 13650n {vcm-dif2/2} 15649n {vcm-dif2/2} 15650n {vcm-dif3/2}
+ 17649n {vcm-dif3/2} 17650n {vcm-dif4/2} 19649n {vcm-dif4/2} 19650n {vcm-dif5/2}
+ 21649n {vcm-dif5/2} 21650n {vcm-dif6/2})

.control
set num_threads=1
save vdd smp_top share ns_en data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
tran 1n 24.7u

let vhalf = 0.5 * mean(v(vdd))
let period = 125e-9
let misses = 0

* first sampling instant
* smp_top is high through reset, so conversion 1 starts three cycles before smp_top first falls,
* and every later conversion at a rising edge after that.
let sampled = -1
meas tran sampled when v(smp_top)=$&vhalf fall=1
let start = sampled - 3 * period

* ns_en must fall between the share of conversion 6 and the first decision of conversion 7
let share_end = -1
meas tran share_end when v(share)=$&vhalf fall=6
let start7 = -1
meas tran start7 when v(smp_top)=$&vhalf rise=6 td=$&sampled
let ns_off = -1
meas tran ns_off when v(ns_en)=$&vhalf fall=1
if (ns_off lt share_end) | (ns_off gt start7 + 3.5 * period)
  echo "Error: ns_en falls at $&ns_off, not between share 6 and the first decision of conversion 7"
end

* codes, read half a cycle into each valid pulse
* A bit, start or valid pulse that cannot be found voids the run. A wrong code or a valid pulse
* away from its cycle 15 counts as a miss and is echoed without the word Error, which would void
* the run as well.
let conversion = 0
foreach mode shaped_code plain_code
  let index = 1
  while index < 7
    let edge = conversion + 1
    if conversion gt 0
      let start = -1
      meas tran start when v(smp_top)=$&vhalf rise=$&conversion td=$&sampled
    end
    let when = -1
    meas tran when when v(valid)=$&vhalf rise=$&edge
    if abs(when - start - 15 * period) gt 2e-9
      echo "Miss: valid pulse $&edge out of place"
      let misses = misses + 1
    end

    let tread = when + period / 2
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
