* Top-node LSB lane: the array with every block that loads top in a conversion, held off.
* Driving every switched bottom plate with one AC source gives the attenuation at top directly.

.subckt top_lsb_lane bot vdd vcm vref top_p top_n

* held-off controls from kit cells
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1
xhigh low 0 0 vdd vdd high sky130_fd_sc_hd__inv_1

xarray top_p top_n topl_p topl_n ns_p ns_n
+ bot bot bot bot bot bot bot bot bot bot bot
+ bot bot bot bot bot bot bot bot bot bot bot 0 cdac_array
xsampler vcm vcm vref vcm top_p top_n topl_p topl_n
+ bot bot bot bot bot bot bot bot bot bot bot
+ bot bot bot bot bot bot bot bot bot bot bot
+ low high low high vdd 0 sampler
xswitch top_p top_n ns_p ns_n vcm low high low high vdd 0 ns_switch
xcomp top_p top_n ns_p ns_n low q qb 0 vdd 0 comparator

* routing from the array to the switch and comparator, estimate as in adc_core
cwtopp top_p 0 5f
cwtopn top_n 0 5f
cwtoplp topl_p 0 2f
cwtopln topl_n 0 2f

* DC paths for the floating nodes, far above the 130 kohm of C_top at 1 MHz
rbtopp top_p vcm 1e12
rbtopn top_n vcm 1e12
rbtoplp topl_p vcm 1e12
rbtopln topl_n vcm 1e12
rbnsp ns_p vcm 1e12
rbnsn ns_n vcm 1e12
.ends top_lsb_lane
