noosar wakeup: adc_core powered down, then en rises and three levels convert with shaping on

.include $ROOT/cells/adc_core.spice
.include $ROOT/rtl/sar_ctrl_cosim.spice
.include $ROOT/tests/cases/wakeup_levels.spice

.param lsb = {2*vref/1024}
.param dif1 = {(level1-512)*lsb}
.param dif2 = {(level2-512)*lsb}
.param dif3 = {(level3-512)*lsb}

* supplies, reference and mid-rail
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 50
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50

* 8 MHz clock, rising at 0
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50

* Reset stays released and en rises 30 ns into a high clock phase, after 1 us of power-down.
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 50
vensrc ensrc 0 pwl(0 0 1030n 0 1031n {vdd})
ren ensrc en 50
vnsen nsensrc 0 {vdd}
rnsen nsensrc ns_en 50

* input level steps at every valid pulse
* Two flops count the pulses, so each level is taken by the conversion after the one that ended,
* wherever the logic's latency puts it.
abvalid [valid] [valid_d] threshold_wakeup
.model threshold_wakeup adc_bridge in_low={vdd/2} in_high={vdd/2}
apull one_d pullup_wakeup
.model pullup_wakeup d_pullup
acount1 one_d valid_d null null step1_d step1_b_d flop_wakeup
acount2 step1_d valid_d null null step2_d step2_b_d flop_wakeup
.model flop_wakeup d_dff
abstep [step1_d step2_d] [step1 step2] step_wakeup
.model step_wakeup dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n
binp inpsrc 0 v = vcm + (dif1 + (dif2 - dif1) * v(step1) + (dif3 - dif2) * v(step2)) / 2
binn innsrc 0 v = vcm - (dif1 + (dif2 - dif1) * v(step1) + (dif3 - dif2) * v(step2)) / 2
rinp inpsrc vinp 50
rinn innsrc vinn 50

xcore vinp vinn vref vcm clk en smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ share ns_clr cmp_en dcmp vdd 0 adc_core

xlogic clk rst_n en ns_en dcmp smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 share ns_clr cmp_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_ctrl_cosim

.control
set num_threads=1
save en smp_top valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vdd
+ xcore.xcomp.outp xcore.xcomp.outn
tran 1n 8u

let vhalf = 0.5 * vecmax(v(en))
let en_rise = -1
meas tran en_rise when v(en)=$&vhalf rise=1
if en_rise lt 0
  echo "Error: en never rises"
end

* Each conversion is found by its sampling instant, the fall of smp_top. smp_top is already high
* when en rises, so the first conversion has no rising edge of its own.
let conversion = 1
while conversion < 4
  let sample = -1
  let when = -1
  meas tran sample when v(smp_top)=$&vhalf fall=$&conversion
  meas tran when when v(valid)=$&vhalf rise=$&conversion
  if sample lt 0
    echo "Error: no sampling instant for conversion $&conversion"
  end
  if when lt 0
    echo "Error: valid pulse $&conversion missing"
  end
  if abs(when - sample - 1.5e-6) gt 5e-9
    echo "Error: valid pulse $&conversion is not 12 cycles after its sampling instant"
  end
  if conversion eq 1
    let first_sample = sample
    let first_sample_ns = (sample - en_rise) * 1e9
    echo "first_sample_ns = $&first_sample_ns"
  end

  let tread = when + 60e-9
  let code = 0
  let weight = 512
  foreach bit data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
    let level = -1
    meas tran level find v($bit) at=$&tread
    if level lt 0
      echo "Error: no value of $bit at $&tread"
    end
    let code = code + weight * (level gt vhalf)
    let weight = weight / 2
  end
  echo "code$&conversion = $&code"
  let last_sample = sample
  let conversion = conversion + 1
end

* preamp tail current, from the drop across both loads
* It is compared in the same phase, the last 250 ns of tracking, of the first and third conversions.
let drop = 2 * v(vdd) - v(xcore.xcomp.outp) - v(xcore.xcomp.outn)
let settled = 0
let window_start = last_sample - 250e-9
meas tran settled avg drop from=$&window_start to=$&last_sample
if settled le 0
  echo "Error: no preamp current in the third conversion"
end
let target = 0.97 * settled
let bias_time = -1
meas tran bias_time when drop=$&target rise=1
if bias_time lt 0
  echo "Error: the preamp current never reaches 97 % of its final value"
end
let bias_settle_ns = (bias_time - en_rise) * 1e9
echo "bias_settle_ns = $&bias_settle_ns"
let first_start = first_sample - 250e-9
let first_level = 0
meas tran first_level avg drop from=$&first_start to=$&first_sample
let bias_at_first_sample = first_level / settled
echo "bias_at_first_sample = $&bias_at_first_sample"
.endc

.end
