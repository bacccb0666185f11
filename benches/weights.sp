noosar weights: differential top step of each bit on the sampler, drivers and array

* array first, so that a mismatch sample draws its units as the array bench's first copy does
xarray top_p top_n topl_p topl_n ns_p ns_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac_array

* supplies and references
vddsrc vdd_src 0 {vdd}
rddsrc vdd_src vdd 50
vrefsrc vref_src 0 {vref}
rrefsrc vref_src vref 50
vcmsrc vcm_src 0 {vcm}
rcmsrc vcm_src vcm 50

* input, 0 V differential at the mid-rail
vinpsrc vinp_src 0 {vcm}
rinp vinp_src vinp 50
vinnsrc vinn_src 0 {vcm}
rinn vinn_src vinn 50

* one control line, a kit buffer and a kit inverter as in the core
.subckt weights_line in out out_b vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xinv in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends weights_line

* sequence, one clock period 125 ns, 1 ns edges, 50 ohm each
* The top and topl switches open at 125 ns, the bottom gates half a cycle later and the drivers
* one cycle after the top switches, with the starting code.
vsmpt smpt_src 0 pwl(0 {vdd} 125n {vdd} 126n 0)
rsmpt smpt_src smpt_in 50
vsmpb smpb_src 0 pwl(0 {vdd} 187.5n {vdd} 188.5n 0)
rsmpb smpb_src smpb_in 50
vdrv drv_src 0 pwl(0 0 250n 0 251n {vdd})
rdrv drv_src drv_in 50

* code lines
* The starting code is 512. Bit 9 falls at 375 ns, then bits 8 to 0 rise one a cycle, so the
* residue stays within half of full scale and ends near zero.
vdac9 dac9_src 0 pwl(0 {vdd} 375n {vdd} 376n 0)
vdac8 dac8_src 0 pwl(0 0 500n 0 501n {vdd})
vdac7 dac7_src 0 pwl(0 0 625n 0 626n {vdd})
vdac6 dac6_src 0 pwl(0 0 750n 0 751n {vdd})
vdac5 dac5_src 0 pwl(0 0 875n 0 876n {vdd})
vdac4 dac4_src 0 pwl(0 0 1000n 0 1001n {vdd})
vdac3 dac3_src 0 pwl(0 0 1125n 0 1126n {vdd})
vdac2 dac2_src 0 pwl(0 0 1250n 0 1251n {vdd})
vdac1 dac1_src 0 pwl(0 0 1375n 0 1376n {vdd})
vdac0 dac0_src 0 pwl(0 0 1500n 0 1501n {vdd})
rdac9 dac9_src dac9_in 50
rdac8 dac8_src dac8_in 50
rdac7 dac7_src dac7_in 50
rdac6 dac6_src dac6_in 50
rdac5 dac5_src dac5_in 50
rdac4 dac4_src dac4_in 50
rdac3 dac3_src dac3_in 50
rdac2 dac2_src dac2_in 50
rdac1 dac1_src dac1_in 50
rdac0 dac0_src dac0_in 50

* kit cells on every control and code line
xlsmpt smpt_in smp_top smp_top_b vdd 0 weights_line
xlsmpb smpb_in smp_bot smp_bot_b vdd 0 weights_line
xldrv drv_in drv_en drv_en_b vdd 0 weights_line
xld9 dac9_in d9 db9 vdd 0 weights_line
xld8 dac8_in d8 db8 vdd 0 weights_line
xld7 dac7_in d7 db7 vdd 0 weights_line
xld6 dac6_in d6 db6 vdd 0 weights_line
xld5 dac5_in d5 db5 vdd 0 weights_line
xld4 dac4_in d4 db4 vdd 0 weights_line
xld3 dac3_in d3 db3 vdd 0 weights_line
xld2 dac2_in d2 db2 vdd 0 weights_line
xld1 dac1_in d1 db1 vdd 0 weights_line
xld0 dac0_in d0 db0 vdd 0 weights_line

* C_NS switch held off, with its clear on, so ns sits at vcm
xlshare 0 share share_b vdd 0 weights_line
xlclr vdd clr clr_b vdd 0 weights_line

* sampler, drivers and C_NS switch as in the core
* The comparator is left off top. Its input capacitance is about 4 % lower a few hundred LSB
* away from zero residue than at zero, and a step between two such levels reads that as up to
* 1.6 LSB on bit 7. Every decision is taken near zero residue, where the comparator is back at
* its sampled charge, so only the charge that each bit moves counts, and a linear top reads it.
xsampler vinp vinn vref vcm top_p top_n topl_p topl_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ smp_top smp_top_b smp_bot smp_bot_b vdd 0 sampler
xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 drv_en drv_en_b
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vref vdd 0 cdac_driver
xswitch top_p top_n ns_p ns_n vcm share share_b clr clr_b vdd 0 ns_switch

.control
set num_threads=1
option reltol=1e-4
save top_p top_n
tran 2n 1625n

* differential top 2 ns before each code change and at the end
* Each level starts at a sentinel, because a missed measure keeps its old value.
let vtop = v(top_p) - v(top_n)
let missed = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let when = 373e-9 + 125e-9 * $index
  let level{$index} = 1e9
  meas tran level{$index} find vtop at=$&when
  let missed = missed + (level{$index} gt 1e8)
end
if missed gt 0
  echo "weights: a top level was not measured"
  quit 1
end

* step of each bit as its code rises, in volts
* Bit 9 was stepped down, so its step is turned round. The termination's driver input is tied
* in the cell, so it has no step of its own here.
let step9 = level0 - level1
let step8 = level2 - level1
let step7 = level3 - level2
let step6 = level4 - level3
let step5 = level5 - level4
let step4 = level6 - level5
let step3 = level7 - level6
let step2 = level8 - level7
let step1 = level9 - level8
let step0 = level10 - level9
print step9 step8 step7 step6 step5 step4 step3 step2 step1 step0
.endc
.end
