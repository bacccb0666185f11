noosar comparator offset: binary search of the input for one mismatch sample

.include $ROOT/cells/comparator.spice

.param mc_mm_switch=1

* top common mode and the differential input under search
.param vtop = 0.92
.param vin = 0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}

* top and ns nodes as in the core, about 1.15 pF of MIM each through 50 ohm
vtopp srctopp 0 dc {vtop + vin/2}
vtopn srctopn 0 dc {vtop - vin/2}
rtopp srctopp top_p 50
rtopn srctopn top_n 50
rnsp vcmsrc ns_p 50
rnsn vcmsrc ns_n 50
xctopp top_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xctopn top_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsp ns_p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcnsn ns_n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* clock starts high so that the latch resets at the operating point, then fires once near 63 ns
vclk srcclk 0 pulse({vdd} 0 62n 1n 1n 61.5n 125n)
rclk srcclk clk 50
ven srcen 0 dc {vdd}
ren srcen cmp_en 50

xenb cmp_en 0 0 vddd vddd cmp_en_b sky130_fd_sc_hd__inv_1
xnor clk cmp_en_b 0 0 vddd vddd clk_nor sky130_fd_sc_hd__nor2_1
xclkbuf clk_nor 0 0 vddd vddd clk_latch sky130_fd_sc_hd__buf_2

xdut top_p top_n ns_p ns_n clk_latch q qb 0 vdda 0 comparator

xloadq q 0 0 vddd vddd q_logic sky130_fd_sc_hd__buf_1
xloadqb qb 0 0 vddd vddd qb_logic sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(q) v(clk_latch) v(vdda)

* both ends first, then ten halvings of 40 mV for 0.04 mV resolution
set low = -0.02
set high = 0.02
set failed = 0
let step = 0
repeat 12
  if step = 0
    set trial = $low
  else
    if step = 1
      set trial = $high
    else
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
  end
  alterparam vin = $trial
  reset
  tran 0.1n 110n

  let vhalf = v(vdda)[0] / 2
  let fired = -1
  let decision = -1
  meas tran fired when v(clk_latch)=vhalf rise=1
  meas tran decision find v(q) at=105n
  if (fired = -1) | (decision = -1)
    echo "Error: offset measure found no value at vin = $trial"
    set failed = 1
    break
  end

  let above = decision gt vhalf
  if step = 0
    if above
      echo "Error: comparator does not flip, q high at vin = $trial"
      set failed = 1
      break
    end
  end
  if step = 1
    if not above
      echo "Error: comparator does not flip, q low at vin = $trial"
      set failed = 1
      break
    end
  end
  if step > 1
    if above
      set high = $trial
    else
      set low = $trial
    end
  end
  if above
    set last_above = 1
  else
    set last_above = 0
  end
  let step = step + 1
  destroy all
end

* last trial again after a reset
* A search that drew a new comparator at every step would shrink the spread, so the run fails
* unless the repeated trial gives the same decision.
if $failed = 0
  alterparam vin = $trial
  reset
  tran 0.1n 110n
  let vhalf = v(vdda)[0] / 2
  let decision = -1
  meas tran decision find v(q) at=105n
  let repeat_above = decision gt vhalf
  if (decision = -1) | (repeat_above ne $last_above)
    echo "Error: the repeated trial at vin = $trial did not repeat its decision"
    set failed = 1
  end
end

if $failed = 0
  let offset_mv = 1000 * ($low + $high) / 2
  print offset_mv
end
.endc

.end
