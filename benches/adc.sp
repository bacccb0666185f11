noosar adc: whole core on transistors with sar_ctrl in d_cosim, eight levels

.include $ROOT/benches/adc_harness.spice
.include $ROOT/tests/cases/adc_levels.spice
.include $ROOT/benches/eight_levels.spice

* shaping on
vnsen nsensrc 0 {vdd}

.control
set num_threads=1
save vdd smp_top data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ xcore.share_i xcore.smp_top_i xcore.drv_en_i xcore.drv_en_b xcore.smp_bot_i xcore.smp_bot_b xcore.topl_p xcore.topl_n xcore.top_p xcore.top_n xcore.ns_p xcore.ns_n
+ xcore.bp9 xcore.bp8 xcore.bp7 xcore.bp6 xcore.bp5 xcore.bp4 xcore.bp3 xcore.bp2 xcore.bp1 xcore.bp0 xcore.bpt
+ xcore.bn9 xcore.bn8 xcore.bn7 xcore.bn6 xcore.bn5 xcore.bn4 xcore.bn3 xcore.bn2 xcore.bn1 xcore.bn0 xcore.bnt
tran 1n 16.7u

let vdd_v = mean(v(vdd))
let vhalf = 0.5 * vdd_v
let period = 125e-9
let faults = 0

* first sampling instant
* smp_top is high through reset, so conversion 1 has no rising edge of its own. Its start is
* taken three cycles before smp_top first falls, and every later start at a rising edge after that.
let sampled = -1
meas tran sampled when v(smp_top)=$&vhalf fall=1
let start = sampled - 3 * period

* each conversion's start, valid pulse and code
* A code is read half a cycle into its valid pulse. A missing edge fails its measure, which
* voids the run.
let conversion = 1
let previous = 0
while conversion < 9
  if conversion gt 1
    let edge = conversion - 1
    let start = -1
    meas tran start when v(smp_top)=$&vhalf rise=$&edge td=$&sampled
  end
  let when = -1
  meas tran when when v(valid)=$&vhalf rise=$&conversion
  if abs(when - start - 15 * period) gt 2e-9
    echo "timing fault: valid pulse $&conversion is not in cycle 15 of conversion $&conversion"
    let faults = faults + 1
  end
  if (conversion gt 1) & (abs(when - previous - 16 * period) gt 2e-9)
    echo "timing fault: valid pulse $&conversion is not 16 cycles after the one before"
    let faults = faults + 1
  end
  let previous = when

  let tread = when + period / 2
  let code = 0
  let weight = 512
  foreach bit data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
    let level = -1
    meas tran level find v($bit) at=$&tread
    if level < 0
      echo "Error: no value of $bit at $&tread"
    end
    let code = code + weight * (level gt vhalf)
    let weight = weight / 2
  end
  echo "code$&conversion = $&code"
  let conversion = conversion + 1
end

* Timing faults are counted rather than echoed as errors, which would void the run.

* share never overlaps the top switches
let overlap = vecmax((v(xcore.share_i) gt vhalf) * (v(xcore.smp_top_i) gt vhalf))
if overlap gt 0
  echo "timing fault: share overlaps the top switches"
  let faults = faults + 1
end

* drivers and bottom TGs never on together, either polarity of either gate
let drivers_on = (v(xcore.drv_en_i) gt vhalf) + (v(xcore.drv_en_b) lt vhalf)
let gates_on = (v(xcore.smp_bot_i) gt vhalf) + (v(xcore.smp_bot_b) lt vhalf)
let overlap = vecmax(drivers_on * gates_on)
if overlap gt 0
  echo "timing fault: drivers and bottom TGs on together"
  let faults = faults + 1
end

* no bottom plate moves during a share or within half a cycle after it
* The window ends 7.5 ns before the drivers' release at the next falling edge, which is
* allowed to move the plates.
* Share gain (V_NS(n) - V_NS(n-1)) / (r(n) - V_NS(n-1)) is fitted over all eight shares,
* because a single share is ill-conditioned where r(n) is close to V_NS(n-1). A share's own
* ratio is printed only where r(n) - V_NS(n-1) is over 0.4 mV, 0.2 of the top-node LSB.
let vtop = v(xcore.top_p) - v(xcore.top_n)
let vns = v(xcore.ns_p) - v(xcore.ns_n)
let pulse = 1
let plate_move = 0
let gain_num = 0
let gain_den = 0
while pulse < 9
  let share_on = -1
  let share_off = -1
  meas tran share_on when v(xcore.share_i)=$&vhalf rise=$&pulse
  meas tran share_off when v(xcore.share_i)=$&vhalf fall=$&pulse
  if (share_on lt 0) | (share_off lt 0)
    echo "Error: share pulse $&pulse missing"
  end
  let window_end = share_off + 55e-9
  foreach plate bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
    let swing = -1
    meas tran swing pp v(xcore.$plate) from=$&share_on to=$&window_end
    if swing gt plate_move
      let plate_move = swing
    end
    if swing gt 0.1
      echo "timing fault: $plate moves by $&swing V around share pulse $&pulse"
      let faults = faults + 1
    end
  end

  let before = share_on - 2e-9
  let after = share_off + 20e-9
  let residue = 1e9
  let ns_before = 1e9
  let ns_after = 1e9
  meas tran residue find vtop at=$&before
  meas tran ns_before find vns at=$&before
  meas tran ns_after find vns at=$&after
  if (residue gt 1e8) | (ns_before gt 1e8) | (ns_after gt 1e8)
    echo "Error: no top or ns value around share pulse $&pulse"
  end
  echo "share_residue$&pulse = $&residue"
  echo "share_vns$&pulse = $&ns_after"
  let step_in = residue - ns_before
  let step_out = ns_after - ns_before
  let gain_num = gain_num + step_in * step_out
  let gain_den = gain_den + step_in * step_in
  if abs(step_in) gt 0.4e-3
    let single_gain = step_out / step_in
    echo "share_gain$&pulse = $&single_gain"
  end
  let pulse = pulse + 1
end
if gain_den lt 1e-12
  echo "Error: residues too small to fit the share gain"
end
let share_gain = gain_num / gain_den
echo "share_gain = $&share_gain"

* topl range over the run
let topl_min_v = vecmin(v(xcore.topl_p))
let topl_max_v = vecmax(v(xcore.topl_p))
if vecmin(v(xcore.topl_n)) lt topl_min_v
  let topl_min_v = vecmin(v(xcore.topl_n))
end
if vecmax(v(xcore.topl_n)) gt topl_max_v
  let topl_max_v = vecmax(v(xcore.topl_n))
end
echo "topl_min_v = $&topl_min_v"
echo "topl_max_v = $&topl_max_v"

* top and bottom-plate ranges, for the overrange record
let top_min_v = vecmin(v(xcore.top_p))
let top_max_v = vecmax(v(xcore.top_p))
if vecmin(v(xcore.top_n)) lt top_min_v
  let top_min_v = vecmin(v(xcore.top_n))
end
if vecmax(v(xcore.top_n)) gt top_max_v
  let top_max_v = vecmax(v(xcore.top_n))
end
let plate_min_v = 10
let plate_max_v = -10
foreach plate bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  if vecmin(v(xcore.$plate)) lt plate_min_v
    let plate_min_v = vecmin(v(xcore.$plate))
  end
  if vecmax(v(xcore.$plate)) gt plate_max_v
    let plate_max_v = vecmax(v(xcore.$plate))
  end
end
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"

* how far top leaves the rails, zero while it stays between them
let top_beyond_rails_v = 0
if top_max_v - vdd_v gt top_beyond_rails_v
  let top_beyond_rails_v = top_max_v - vdd_v
end
if 0 - top_min_v gt top_beyond_rails_v
  let top_beyond_rails_v = 0 - top_min_v
end
echo "top_beyond_rails_v = $&top_beyond_rails_v"
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"
echo "plate_move_v = $&plate_move"
echo "timing_faults = $&faults"
.endc

.end
