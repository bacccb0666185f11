noosar sampling: top after sampling 0 V, a full-scale step tracked, and the sampler's couplings to top

.include $ROOT/cells/comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rrefsrc vref_src vref 50
vcmsrc vcm_src 0 {vcm}
rcmsrc vcm_src vcm 50

* One conversion a microsecond: top and topl reset from 0 to 375 ns, bottom gates from 62.5 ns
* to 437.5 ns, plates driven to code 512 from 500 ns to 937.5 ns, top read at 900 ns.
* Inputs, differential: 0 V, then -0.95 of full scale, then a step to +0.95 of full scale at
* the start of the third conversion's tracking, held for the fourth.
.param fs = {0.95 * vref / 2}
vinpsrc vinp_src 0 pwl(0 {vcm} 1000n {vcm} 1001n {vcm - fs} 2000n {vcm - fs} 2001n {vcm + fs})
rinp vinp_src vinp 50
vinnsrc vinn_src 0 pwl(0 {vcm} 1000n {vcm} 1001n {vcm + fs} 2000n {vcm + fs} 2001n {vcm - fs})
rinn vinn_src vinn 50

* control lines, kit cells from 50 ohm sources with 1 ns edges
vsmpt smpt_src 0 pwl(0 {vdd} 375n {vdd} 376n 0 1000n 0 1001n {vdd} 1375n {vdd} 1376n 0
+ 2000n 0 2001n {vdd} 2375n {vdd} 2376n 0 3000n 0 3001n {vdd} 3375n {vdd} 3376n 0)
rsmpt smpt_src smpt_in 50
vsmpb smpb_src 0 pwl(0 0 62.5n 0 63.5n {vdd} 437.5n {vdd} 438.5n 0
+ 1062.5n 0 1063.5n {vdd} 1437.5n {vdd} 1438.5n 0 2062.5n 0 2063.5n {vdd} 2437.5n {vdd} 2438.5n 0
+ 3062.5n 0 3063.5n {vdd} 3437.5n {vdd} 3438.5n 0)
rsmpb smpb_src smpb_in 50
vdrv drv_src 0 pwl(0 0 500n 0 501n {vdd} 937.5n {vdd} 938.5n 0
+ 1500n 0 1501n {vdd} 1937.5n {vdd} 1938.5n 0 2500n 0 2501n {vdd} 2937.5n {vdd} 2938.5n 0
+ 3500n 0 3501n {vdd} 3937.5n {vdd} 3938.5n 0)
rdrv drv_src drv_in 50
xsmptb smpt_in 0 0 vdd vdd smp_top sky130_fd_sc_hd__buf_2
xsmpti smpt_in 0 0 vdd vdd smp_top_b sky130_fd_sc_hd__inv_2
xsmpbb smpb_in 0 0 vdd vdd smp_bot sky130_fd_sc_hd__buf_2
xsmpbi smpb_in 0 0 vdd vdd smp_bot_b sky130_fd_sc_hd__inv_2
xdrvb drv_in 0 0 vdd vdd drv_en sky130_fd_sc_hd__buf_2

* plates to code 512 from kit tri-state inverters on vref, as the drivers swing them
* Their wells sit on vref, so a plate that tracks the input above vref forward-biases a drain by
* 0.3 V at most, which the sampler's gate easily supplies while it tracks.
xdp9 0 drv_en 0 0 vref vref bp9 sky130_fd_sc_hd__einvp_2
xdp8 vdd drv_en 0 0 vref vref bp8 sky130_fd_sc_hd__einvp_2
xdp7 vdd drv_en 0 0 vref vref bp7 sky130_fd_sc_hd__einvp_1
xdp6 vdd drv_en 0 0 vref vref bp6 sky130_fd_sc_hd__einvp_1
xdp5 vdd drv_en 0 0 vref vref bp5 sky130_fd_sc_hd__einvp_1
xdp4 vdd drv_en 0 0 vref vref bp4 sky130_fd_sc_hd__einvp_2
xdp3 vdd drv_en 0 0 vref vref bp3 sky130_fd_sc_hd__einvp_2
xdp2 vdd drv_en 0 0 vref vref bp2 sky130_fd_sc_hd__einvp_1
xdp1 vdd drv_en 0 0 vref vref bp1 sky130_fd_sc_hd__einvp_1
xdp0 vdd drv_en 0 0 vref vref bp0 sky130_fd_sc_hd__einvp_1
xdpt vdd drv_en 0 0 vref vref bpt sky130_fd_sc_hd__einvp_1
xdn9 vdd drv_en 0 0 vref vref bn9 sky130_fd_sc_hd__einvp_2
xdn8 0 drv_en 0 0 vref vref bn8 sky130_fd_sc_hd__einvp_2
xdn7 0 drv_en 0 0 vref vref bn7 sky130_fd_sc_hd__einvp_1
xdn6 0 drv_en 0 0 vref vref bn6 sky130_fd_sc_hd__einvp_1
xdn5 0 drv_en 0 0 vref vref bn5 sky130_fd_sc_hd__einvp_1
xdn4 0 drv_en 0 0 vref vref bn4 sky130_fd_sc_hd__einvp_2
xdn3 0 drv_en 0 0 vref vref bn3 sky130_fd_sc_hd__einvp_2
xdn2 0 drv_en 0 0 vref vref bn2 sky130_fd_sc_hd__einvp_1
xdn1 0 drv_en 0 0 vref vref bn1 sky130_fd_sc_hd__einvp_1
xdn0 0 drv_en 0 0 vref vref bn0 sky130_fd_sc_hd__einvp_1
xdnt 0 drv_en 0 0 vref vref bnt sky130_fd_sc_hd__einvp_1

xsampler vinp vinn vref vcm top_p top_n topl_p topl_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ smp_top smp_top_b smp_bot smp_bot_b vdd 0 sampler
xarray top_p top_n topl_p topl_n ns_p ns_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac_array

* C_NS switch held in clear and the comparator in precharge, as top's and ns's load
vlow low_src 0 0
rlow low_src low 50
xshb low 0 0 vdd vdd share sky130_fd_sc_hd__buf_2
xshi low 0 0 vdd vdd share_b sky130_fd_sc_hd__inv_2
xclrb vdd 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
xclri vdd 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_1
xswitch top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd 0 ns_switch
xclkoff vdd 0 0 vdd vdd latch_clk sky130_fd_sc_hd__inv_1
xload top_p top_n ns_p ns_n latch_clk load_q load_qb 0 vdd 0 comparator

* a second sampler alone, every port on a source, for the couplings to top at AC
* Its ports sit where they rest after sampling: top near 0.92 V, switches open.
vc_vinp c_vinp 0 dc {vcm} ac 0
vc_vinn c_vinn 0 dc {vcm} ac 0
vc_vref c_vref 0 dc {vref} ac 0
vc_vcm c_vcm 0 dc {vcm} ac 0
vc_top_p c_top_p 0 dc 0.92 ac 0
vc_top_n c_top_n 0 dc 0.92 ac 0
vc_topl_p c_topl_p 0 dc {vcm} ac 0
vc_topl_n c_topl_n 0 dc {vcm} ac 0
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
vc_smp_top c_smp_top 0 dc 0 ac 0
vc_smp_top_b c_smp_top_b 0 dc {vdd} ac 0
vc_smp_bot c_smp_bot 0 dc 0 ac 0
vc_smp_bot_b c_smp_bot_b 0 dc {vdd} ac 0
xcouple c_vinp c_vinn c_vref c_vcm c_top_p c_top_n c_topl_p c_topl_n
+ c_bp9 c_bp8 c_bp7 c_bp6 c_bp5 c_bp4 c_bp3 c_bp2 c_bp1 c_bp0 c_bpt
+ c_bn9 c_bn8 c_bn7 c_bn6 c_bn5 c_bn4 c_bn3 c_bn2 c_bn1 c_bn0 c_bnt
+ c_smp_top c_smp_top_b c_smp_bot c_smp_bot_b vdd 0 sampler

.control
set num_threads=1
option reltol=1e-5
save top_p top_n vc_top_p#branch vc_top_n#branch vc_topl_p#branch vc_topl_n#branch
tran 0.2n 4000n

let vtop = v(top_p) - v(top_n)
let d0 = 1e9
let d1 = 1e9
let d2 = 1e9
let d3 = 1e9
meas tran d0 find vtop at=900n
meas tran d1 find vtop at=1900n
meas tran d2 find vtop at=2900n
meas tran d3 find vtop at=3900n
let missed = (d0 gt 1e8) + (d1 gt 1e8) + (d2 gt 1e8) + (d3 gt 1e8)
if missed gt 0
  echo "sampling: a top measure found no event"
  quit 1
end

* top's differential at code 512 is gamma (0 - VIN), and the two full-scale samples are
* 2 x 0.95 x 512 LSB apart, which gives the LSB at top
let lsb_top = (d1 - d3) / (0.95 * 1024)
if lsb_top le 0
  echo "sampling: the full-scale samples gave no positive LSB at top"
  quit 1
end
let sampling_offset_lsb = -d0 / lsb_top
let sampling_offset_abs_lsb = abs(sampling_offset_lsb)
let track_error_lsb = (d3 - d2) / lsb_top
let track_error_abs_lsb = abs(track_error_lsb)
let lsb_top_mv = 1e3 * lsb_top
print lsb_top_mv sampling_offset_lsb sampling_offset_abs_lsb track_error_lsb track_error_abs_lsb

* couplings to top_p and top_n in fF, from 1 V of AC on one port at a time, at 1 MHz
* The static ports (vref, vcm, vin, topl) are left out, since only a moving net shifts a weight.
alter vc_smp_top_b acmag=1
ac lin 1 1meg 1meg
let gate_top_p_ff = 1e15 * abs(imag(i(vc_top_p))) / (2 * pi * 1e6)
let gate_top_n_ff = 1e15 * abs(imag(i(vc_top_n))) / (2 * pi * 1e6)
let gate_top_delta_ff = gate_top_p_ff - gate_top_n_ff
let gate_top_delta_abs_ff = abs(gate_top_delta_ff)
print gate_top_p_ff gate_top_n_ff gate_top_delta_ff gate_top_delta_abs_ff
alter vc_smp_top_b acmag=0

set control_max = 0
foreach net smp_top smp_bot smp_bot_b
  alter vc_$net acmag=1
  ac lin 1 1meg 1meg
  let coupling_p = 1e15 * abs(imag(i(vc_top_p))) / (2 * pi * 1e6)
  let coupling_n = 1e15 * abs(imag(i(vc_top_n))) / (2 * pi * 1e6)
  if coupling_p gt $control_max
    set control_max = "$&coupling_p"
  end
  if coupling_n gt $control_max
    set control_max = "$&coupling_n"
  end
  alter vc_$net acmag=0
end
set plate_max = 0
foreach net bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  alter vc_$net acmag=1
  ac lin 1 1meg 1meg
  let coupling_p = 1e15 * abs(imag(i(vc_top_p))) / (2 * pi * 1e6)
  let coupling_n = 1e15 * abs(imag(i(vc_top_n))) / (2 * pi * 1e6)
  if coupling_p gt $plate_max
    set plate_max = "$&coupling_p"
  end
  if coupling_n gt $plate_max
    set plate_max = "$&coupling_n"
  end
  alter vc_$net acmag=0
end
let control_top_max_ff = $control_max
let plate_top_max_ff = $plate_max
print control_top_max_ff plate_top_max_ff

* capacitance the sampler adds to each top and topl node
alter vc_top_p acmag=1
alter vc_top_n acmag=1
alter vc_topl_p acmag=1
alter vc_topl_n acmag=1
ac lin 1 1meg 1meg
let top_p_added_ff = 1e15 * abs(imag(i(vc_top_p))) / (2 * pi * 1e6)
let top_n_added_ff = 1e15 * abs(imag(i(vc_top_n))) / (2 * pi * 1e6)
let topl_p_added_ff = 1e15 * abs(imag(i(vc_topl_p))) / (2 * pi * 1e6)
let topl_n_added_ff = 1e15 * abs(imag(i(vc_topl_n))) / (2 * pi * 1e6)
let top_added_delta_ff = top_p_added_ff - top_n_added_ff
let topl_added_delta_ff = topl_p_added_ff - topl_n_added_ff
let top_added_delta_abs_ff = abs(top_added_delta_ff)
let topl_added_delta_abs_ff = abs(topl_added_delta_ff)
print top_p_added_ff top_n_added_ff top_added_delta_ff topl_p_added_ff topl_n_added_ff topl_added_delta_ff
print top_added_delta_abs_ff topl_added_delta_abs_ff
.endc
.end
