* adc_core: analog core with the kit-cell interface to the logic, estimated loads between blocks

.include comparator.spice

* one control line: a kit buffer and a kit inverter, so both polarities come from real cells
.subckt adc_core_line in out out_b vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xinv in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends adc_core_line

.subckt adc_core vinp vinn vref vcm clk en smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ share ns_clr cmp_en dcmp vdd vss

* power-down straight from the pin, control lines from the logic
xlen en en_i en_b vdd vss adc_core_line
xlsmpt smp_top smp_top_i smp_top_b vdd vss adc_core_line
xlsmpb smp_bot smp_bot_i smp_bot_b vdd vss adc_core_line
xldrv drv_en drv_en_i drv_en_b vdd vss adc_core_line
xlshare share share_i share_b vdd vss adc_core_line
xlclr ns_clr clr_i clr_b vdd vss adc_core_line
xld9 dac9 d9 db9 vdd vss adc_core_line
xld8 dac8 d8 db8 vdd vss adc_core_line
xld7 dac7 d7 db7 vdd vss adc_core_line
xld6 dac6 d6 db6 vdd vss adc_core_line
xld5 dac5 d5 db5 vdd vss adc_core_line
xld4 dac4 d4 db4 vdd vss adc_core_line
xld3 dac3 d3 db3 vdd vss adc_core_line
xld2 dac2 d2 db2 vdd vss adc_core_line
xld1 dac1 d1 db1 vdd vss adc_core_line
xld0 dac0 d0 db0 vdd vss adc_core_line

* latch clock, high in the second half of enabled cycles
* cmp_en changes just after the rising edge while clk is high, so the nor2 cannot glitch
xcmpen cmp_en vss vss vdd vdd cmp_en_b sky130_fd_sc_hd__inv_1
xclknor clk cmp_en_b vss vss vdd vdd clk_nor sky130_fd_sc_hd__nor2_1
xclkbuf clk_nor vss vss vdd vdd clk_latch sky130_fd_sc_hd__buf_2

* analog blocks
xsampler vinp vinn vref vcm top_p top_n topl_p topl_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ smp_top_i smp_top_b smp_bot_i smp_bot_b vdd vss sampler
xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 drv_en_i drv_en_b
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vref vdd vss cdac_driver
xarray top_p top_n topl_p topl_n ns_p ns_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss cdac_array
xnsw top_p top_n ns_p ns_n vcm share_i share_b clr_i clr_b vdd vss ns_switch
xcomp top_p top_n ns_p ns_n clk_latch q qb en_b vdd vss comparator

* decision to the logic
xdcmp q vss vss vdd vdd dcmp sky130_fd_sc_hd__buf_1

* routing between the blocks, estimates
* The array's own wiring is in its extraction, so these cover only the runs from the array's
* edge to the switch, sampler, drivers and comparator, about 50 um each.
cwtopp top_p vss 5f
cwtopn top_n vss 5f
cwtoplp topl_p vss 2f
cwtopln topl_n vss 2f
cwnsp ns_p vss 5f
cwnsn ns_n vss 5f
cwbp9 bp9 vss 2f
cwbp8 bp8 vss 2f
cwbp7 bp7 vss 2f
cwbp6 bp6 vss 2f
cwbp5 bp5 vss 2f
cwbp4 bp4 vss 2f
cwbp3 bp3 vss 2f
cwbp2 bp2 vss 2f
cwbp1 bp1 vss 2f
cwbp0 bp0 vss 2f
cwbpt bpt vss 2f
cwbn9 bn9 vss 2f
cwbn8 bn8 vss 2f
cwbn7 bn7 vss 2f
cwbn6 bn6 vss 2f
cwbn5 bn5 vss 2f
cwbn4 bn4 vss 2f
cwbn3 bn3 vss 2f
cwbn2 bn2 vss 2f
cwbn1 bn1 vss 2f
cwbn0 bn0 vss 2f
cwbnt bnt vss 2f

* control lines run along the array
cwsmpt smp_top_i vss 10f
cwsmptb smp_top_b vss 10f
cwsmpb smp_bot_i vss 15f
cwsmpbb smp_bot_b vss 15f
cwdrv drv_en_i vss 15f
cwdrvb drv_en_b vss 15f
cwshare share_i vss 5f
cwshareb share_b vss 5f
cwclk clk_latch vss 5f
.ends adc_core
