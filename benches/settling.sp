noosar settling: top after the bit 9, 7 and 6 trials, and each plate's capacitance

.include $ROOT/cells/adc_core.spice

* supplies and references
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rrefsrc vref_src vref 50
vcmsrc vcm_src 0 {vcm}
rcmsrc vcm_src vcm 50
rinp vcm vinp 50
rinn vcm vinn 50

* 0 V sampled as in a conversion: top and topl reset until 375 ns, bottom gates from 62.5 ns
* to 437.5 ns, drivers on at 500 ns with the bit 9 trial
vsmpt smpt_src 0 pwl(0 {vdd} 375n {vdd} 376n 0)
rsmpt smpt_src smp_top 50
vsmpb smpb_src 0 pwl(0 0 62.5n 0 63.5n {vdd} 437.5n {vdd} 438.5n 0)
rsmpb smpb_src smp_bot 50
vdrv drv_src 0 pwl(0 0 500n 0 501n {vdd})
rdrv drv_src drv_en 50
ven en_src 0 {vdd}
ren en_src en 50
vlow low_src 0 0
rlow low_src low 50

* trials 250 ns apart: 512 (bit 9) at 500 ns, 768 at 750 ns, 640 (bit 7, bit 8 dropped) at
* 1000 ns, 576 (bit 6, bit 7 dropped) at 1250 ns; each is read 31 ns after its edge and at its end
vdac9 dac9_src 0 pwl(0 0 500n 0 501n {vdd})
rdac9 dac9_src dac9 50
vdac8 dac8_src 0 pwl(0 0 750n 0 751n {vdd} 1000n {vdd} 1001n 0)
rdac8 dac8_src dac8 50
vdac7 dac7_src 0 pwl(0 0 1000n 0 1001n {vdd} 1250n {vdd} 1251n 0)
rdac7 dac7_src dac7 50
vdac6 dac6_src 0 pwl(0 0 1250n 0 1251n {vdd})
rdac6 dac6_src dac6 50

* no share, C_NS held clear, latch in precharge, clock idle
xcore vinp vinn vref vcm low en smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 low low low low low low
+ low vdd low dcmp vdd 0 adc_core

* sampler and drivers alone, every port on a source, for each plate's capacitance at AC
* Both are off, as a plate sees them between trials' edges.
vc_bp9 c_bp9 0 dc {vcm} ac 0
vc_bp8 c_bp8 0 dc {vcm} ac 0
vc_bp7 c_bp7 0 dc {vcm} ac 0
vc_bp6 c_bp6 0 dc {vcm} ac 0
vc_bp5 c_bp5 0 dc {vcm} ac 0
vc_bp4 c_bp4 0 dc {vcm} ac 0
vc_bp3 c_bp3 0 dc {vcm} ac 0
vc_bp2 c_bp2 0 dc {vcm} ac 0
vc_bp1 c_bp1 0 dc {vcm} ac 0
vc_bp0 c_bp0 0 dc {vcm} ac 0
vc_bpt c_bpt 0 dc {vcm} ac 0
vc_bn9 c_bn9 0 dc {vcm} ac 0
vc_bn8 c_bn8 0 dc {vcm} ac 0
vc_bn7 c_bn7 0 dc {vcm} ac 0
vc_bn6 c_bn6 0 dc {vcm} ac 0
vc_bn5 c_bn5 0 dc {vcm} ac 0
vc_bn4 c_bn4 0 dc {vcm} ac 0
vc_bn3 c_bn3 0 dc {vcm} ac 0
vc_bn2 c_bn2 0 dc {vcm} ac 0
vc_bn1 c_bn1 0 dc {vcm} ac 0
vc_bn0 c_bn0 0 dc {vcm} ac 0
vc_bnt c_bnt 0 dc {vcm} ac 0
vc_low c_low 0 0
vc_high c_high 0 {vdd}
vc_vin c_vin 0 {vcm}
xcouple_sampler c_vin c_vin vref vcm c_top c_top c_vin c_vin
+ c_bp9 c_bp8 c_bp7 c_bp6 c_bp5 c_bp4 c_bp3 c_bp2 c_bp1 c_bp0 c_bpt
+ c_bn9 c_bn8 c_bn7 c_bn6 c_bn5 c_bn4 c_bn3 c_bn2 c_bn1 c_bn0 c_bnt
+ c_low c_high c_low c_high vdd 0 sampler
vc_top c_top 0 {vref}
xcouple_driver c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low
+ c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_high
+ c_bp9 c_bp8 c_bp7 c_bp6 c_bp5 c_bp4 c_bp3 c_bp2 c_bp1 c_bp0 c_bpt
+ c_bn9 c_bn8 c_bn7 c_bn6 c_bn5 c_bn4 c_bn3 c_bn2 c_bn1 c_bn0 c_bnt vref vdd 0 cdac_driver

.control
set num_threads=1
option reltol=1e-5
save xcore.top_p xcore.top_n
save vc_bp9#branch vc_bp8#branch vc_bp7#branch vc_bp6#branch vc_bp5#branch vc_bp4#branch vc_bp3#branch vc_bp2#branch vc_bp1#branch vc_bp0#branch vc_bpt#branch
save vc_bn9#branch vc_bn8#branch vc_bn7#branch vc_bn6#branch vc_bn5#branch vc_bn4#branch vc_bn3#branch vc_bn2#branch vc_bn1#branch vc_bn0#branch vc_bnt#branch
tran 0.1n 1500n

let vtop = v(xcore.top_p) - v(xcore.top_n)
let early9 = 1e9
let end9 = 1e9
let end8 = 1e9
let early7 = 1e9
let end7 = 1e9
let early6 = 1e9
let end6 = 1e9
meas tran early9 find vtop at=531n
meas tran end9 find vtop at=745n
meas tran end8 find vtop at=995n
meas tran early7 find vtop at=1031n
meas tran end7 find vtop at=1245n
meas tran early6 find vtop at=1281n
meas tran end6 find vtop at=1495n
let missed = (early9 gt 1e8) + (end9 gt 1e8) + (end8 gt 1e8) + (early7 gt 1e8) + (end7 gt 1e8) + (early6 gt 1e8) + (end6 gt 1e8)
if missed gt 0
  echo "settling: a top measure found no event"
  quit 1
end

* the bit 8 trial moves top by 256 LSB
let lsb_top = abs(end8 - end9) / 256
if lsb_top le 0
  echo "settling: the bit 8 trial did not move top"
  quit 1
end
let settling_b9_lsb = abs(early9 - end9) / lsb_top
let settling_b7_lsb = abs(early7 - end7) / lsb_top
let settling_b6_lsb = abs(early6 - end6) / lsb_top
let settling_lsb = settling_b9_lsb
if settling_b7_lsb gt settling_lsb
  let settling_lsb = settling_b7_lsb
end
if settling_b6_lsb gt settling_lsb
  let settling_lsb = settling_b6_lsb
end
let lsb_top_mv = 1e3 * lsb_top
print lsb_top_mv settling_b9_lsb settling_b7_lsb settling_b6_lsb settling_lsb

* each plate's capacitance in fF, sampler and driver together, from 1 V of AC at 1 MHz
foreach net bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  alter vc_$net acmag=1
  ac lin 1 1meg 1meg
  let plate = 1e15 * abs(imag(i(vc_$net))) / (2 * pi * 1e6)
  echo "plate_{$net}_ff = $&plate"
  alter vc_$net acmag=0
end
.endc
.end
