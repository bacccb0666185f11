noosar array: node capacitances of the CDAC array alone, every bottom plate at AC ground

* Three copies, one for each driven node. The array is linear, so one AC point at 1 MHz gives
* every capacitance as the imaginary part of a current over 2 pi f.

* a: top driven, topl floating, MSB plates on ammeters
* 1 Tohm gives floating topl its DC path and is 10^7 times its 2 pF reactance at 1 MHz.
vtop_pa top_pa 0 dc 0 ac 1
vtop_na top_na 0 dc 0 ac 1
rfloat_pa topl_pa 0 1e12
rfloat_na topl_na 0 1e12
vb9_pa b9_pa 0 0
vb8_pa b8_pa 0 0
vb7_pa b7_pa 0 0
vb6_pa b6_pa 0 0
vb5_pa b5_pa 0 0
vb9_na b9_na 0 0
vb8_na b8_na 0 0
vb7_na b7_na 0 0
vb6_na b6_na 0 0
vb5_na b5_na 0 0
xa top_pa top_na topl_pa topl_na 0 0
+ b9_pa b8_pa b7_pa b6_pa b5_pa 0 0 0 0 0 0
+ b9_na b8_na b7_na b6_na b5_na 0 0 0 0 0 0 0 cdac_array

* b: topl driven, top and the LSB plates on ammeters
vtopl_pb topl_pb 0 dc 0 ac 1
vtopl_nb topl_nb 0 dc 0 ac 1
vtop_pb top_pb 0 0
vtop_nb top_nb 0 0
vb4_pb b4_pb 0 0
vb3_pb b3_pb 0 0
vb2_pb b2_pb 0 0
vb1_pb b1_pb 0 0
vb0_pb b0_pb 0 0
vbt_pb bt_pb 0 0
vb4_nb b4_nb 0 0
vb3_nb b3_nb 0 0
vb2_nb b2_nb 0 0
vb1_nb b1_nb 0 0
vb0_nb b0_nb 0 0
vbt_nb bt_nb 0 0
xb top_pb top_nb topl_pb topl_nb 0 0
+ 0 0 0 0 0 b4_pb b3_pb b2_pb b1_pb b0_pb bt_pb
+ 0 0 0 0 0 b4_nb b3_nb b2_nb b1_nb b0_nb bt_nb 0 cdac_array

* c: ns driven, everything else grounded
vns_pc ns_pc 0 dc 0 ac 1
vns_nc ns_nc 0 dc 0 ac 1
xc 0 0 0 0 ns_pc ns_nc
+ 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array

* one kit unit at this corner, the reference for the unit's extracted share
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
ac lin 1 1meg 1meg

let w = 2 * pi * 1e6
let ff = 1e15 / w
let unit_model_ff = -imag(i(vunit)) * ff
let bad = 0
if unit_model_ff le 0
  let bad = 1
end

* The unit is the mean MSB unit of the extraction, so that a share that every unit carries
* alike (Magic counts each top plate's metal4 over its own metal3 again) is no parasitic.
foreach side p n
  let c_top = -imag(i(vtop_{$side}a)) * ff
  let c_topl = -imag(i(vtopl_{$side}b)) * ff
  let c_ns = -imag(i(vns_{$side}c)) * ff
  let c_bridge = imag(i(vtop_{$side}b)) * ff
  let ratio = real(v(topl_{$side}a))
  let msb = 0
  foreach bit 9 8 7 6 5
    let c{$bit} = imag(i(vb{$bit}_{$side}a)) * ff
    let msb = msb + c{$bit}
  end
  foreach bit 4 3 2 1 0 t
    let c{$bit} = imag(i(vb{$bit}_{$side}b)) * ff
  end
  let unit = msb / 31
  let bad = bad + (c_top le 0) + (c_topl le 0) + (c_ns le 0) + (c_bridge le 0) + (ratio le 0)
  let bad = bad + (c9 le 0) + (c8 le 0) + (c7 le 0) + (c6 le 0) + (c5 le 0)
  let bad = bad + (c4 le 0) + (c3 le 0) + (c2 le 0) + (c1 le 0) + (c0 le 0) + (ct le 0)

  let ntf_zero_{$side} = c_ns / (c_top + c_ns)
  let c_top_{$side}_ff = c_top
  let c_ns_{$side}_ff = c_ns
  let unit_{$side}_ff = unit
  foreach bit 9 8 7 6 5 4 3 2 1 0 t
    let c{$bit}_{$side}_ff = c{$bit}
    let c{$bit}_{$side}_units = c{$bit} / unit
  end

* Bit strays, the capacitance beyond the bit's count of mean units
  let stray9_{$side}_ff = c9 - 16 * unit
  let stray8_{$side}_ff = c8 - 8 * unit
  let stray7_{$side}_ff = c7 - 4 * unit
  let stray6_{$side}_ff = c6 - 2 * unit
  let stray5_{$side}_ff = c5 - unit

* Bridge: topl over top with topl floating (2/64 ideal), and the charge it draws from top
* in units (2 x 62/64 ideal)
  let bridge_ratio_{$side} = ratio
  let bridge_load_{$side}_units = c_bridge * (1 - ratio) / unit

* Parasitics beyond the ideal unit count: top with topl floating holds 31 + 2 x 62/64 units,
* topl with every other node grounded holds 64
  let par_top_{$side}_ff = c_top - 32.9375 * unit
  let par_topl_{$side}_ff = c_topl - 64 * unit
end

if bad gt 0
  echo "array: a capacitance came out zero or negative"
  quit 1
end

* the side farther from the ideal 0.5
let ntf_zero = ntf_zero_p
if abs(ntf_zero_n - 0.5) gt abs(ntf_zero_p - 0.5)
  let ntf_zero = ntf_zero_n
end

print ntf_zero
print unit_model_ff
foreach name ntf_zero_p c_top_p_ff c_ns_p_ff unit_p_ff par_top_p_ff par_topl_p_ff
  print $name
end
foreach name bridge_ratio_p bridge_load_p_units
  print $name
end
foreach name c9_p_ff c8_p_ff c7_p_ff c6_p_ff c5_p_ff c4_p_ff
  print $name
end
foreach name c3_p_ff c2_p_ff c1_p_ff c0_p_ff ct_p_ff
  print $name
end
foreach name c9_p_units c8_p_units c7_p_units c6_p_units c5_p_units c4_p_units
  print $name
end
foreach name c3_p_units c2_p_units c1_p_units c0_p_units ct_p_units
  print $name
end
foreach name stray9_p_ff stray8_p_ff stray7_p_ff stray6_p_ff stray5_p_ff
  print $name
end
foreach name ntf_zero_n c_top_n_ff c_ns_n_ff unit_n_ff par_top_n_ff par_topl_n_ff
  print $name
end
foreach name bridge_ratio_n bridge_load_n_units
  print $name
end
foreach name c9_n_ff c8_n_ff c7_n_ff c6_n_ff c5_n_ff c4_n_ff
  print $name
end
foreach name c3_n_ff c2_n_ff c1_n_ff c0_n_ff ct_n_ff
  print $name
end
foreach name c9_n_units c8_n_units c7_n_units c6_n_units c5_n_units c4_n_units
  print $name
end
foreach name c3_n_units c2_n_units c1_n_units c0_n_units ct_n_units
  print $name
end
foreach name stray9_n_ff stray8_n_ff stray7_n_ff stray6_n_ff stray5_n_ff
  print $name
end
.endc
.end
