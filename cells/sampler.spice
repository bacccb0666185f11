* sampler: bottom-plate input TGs, top reset to vref and topl reset to vcm, both sides

* Device order d g s b. Junctions are 0.29 um diffusions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
* Every device is LVT because the input reaches 0.9 V, where standard devices are off at ss, 1.62 V, -40 C.
* PMOS wells sit on vdd because the input and the top nodes reach 1.5 V, above vref.

* input TG, three sizes scaled with the capacitor so that every plate settles alike
.subckt sampler_tg16 in plate on on_b vdd vss
* 16 units (550 fF): about 6 kohm at mid-rail, slow, so tau 3 ns against 437 ns of sampling
xn in on plate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp in on_b plate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sampler_tg16

.subckt sampler_tg8 in plate on on_b vdd vss
xn in on plate vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp in on_b plate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sampler_tg8

* 4 units and less: minimum LVT devices, still settled many times over
.subckt sampler_tgmin in plate on on_b vdd vss
xn in on plate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp in on_b plate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampler_tgmin

* one side
.subckt sampler_side vin vref vcm top topl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
+ smp_top smp_top_b smp_bot smp_bot_b vdd vss

* top reset, 1.2 V of drive from vref
* L 1 because the off gate is only 0.2 V above a top at 1.42 V at ff, 1.62 V, 125 C, where
* L 0.35 leaked 12 nA to vref and L 1 leaks 0.16 nA. W 2 still settles top with tau near 16 ns at slow.
xtop top smp_top_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* topl reset to vcm
xtopln topl smp_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoplp topl smp_top_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates
x9 vin b9_switch smp_bot smp_bot_b vdd vss sampler_tg16
x8 vin b8_switch smp_bot smp_bot_b vdd vss sampler_tg8
x7 vin b7_switch smp_bot smp_bot_b vdd vss sampler_tgmin
* series poly on the three largest MSB plates, 28 of the 31 units on top
* Scaled inversely with the capacitor, so each of these plates swings with tau near 7 ns (estimated
* from the TG and poly resistance), slow enough against the top reset to hold top within the rails.
xr9 b9_switch b9 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr8 b8_switch b8 vss sky130_fd_pr__res_high_po w=0.35 l=16
xr7 b7_switch b7 vss sky130_fd_pr__res_high_po w=0.35 l=32
x6 vin b6 smp_bot smp_bot_b vdd vss sampler_tgmin
x5 vin b5 smp_bot smp_bot_b vdd vss sampler_tgmin
x4 vin b4 smp_bot smp_bot_b vdd vss sampler_tg16
x3 vin b3 smp_bot smp_bot_b vdd vss sampler_tg8
x2 vin b2 smp_bot smp_bot_b vdd vss sampler_tgmin
x1 vin b1 smp_bot smp_bot_b vdd vss sampler_tgmin
x0 vin b0 smp_bot smp_bot_b vdd vss sampler_tgmin
xt vin bt smp_bot smp_bot_b vdd vss sampler_tgmin
.ends sampler_side

.subckt sampler vinp vinn vref vcm top_p top_n topl_p topl_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ smp_top smp_top_b smp_bot smp_bot_b vdd vss
xp vinp vref vcm top_p topl_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ smp_top smp_top_b smp_bot smp_bot_b vdd vss sampler_side
xn vinn vref vcm top_n topl_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ smp_top smp_top_b smp_bot smp_bot_b vdd vss sampler_side
.ends sampler
