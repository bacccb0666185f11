* cdac_driver: tri-state inverters from vref onto the bottom plates, both sides

* Device order d g s b. Junctions are 0.29 um diffusions, 0.28 um where a stack shares one strip.
* Pull-ups are LVT because vref gives only 1.2 V of drive, about the standard PMOS threshold at slow.
* PMOS wells sit on vdd because the plates follow the input up to 1.5 V while the driver is off.

* 16 units (550 fF): two W 8 LVT PMOS in series, because a pull-up from 0 V to vref at slow
* settled the bit 7 trial to only 0.12 LSB in 31 ns at half this width (settling bench)
.subckt cdac_drv16 in out en en_b vref vdd vss
xpe pe en_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.12 as=2.32 pd=0.28 ps=16.58
xpi out in pe vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=1.12 pd=16.58 ps=0.28
xni out in ne vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=0.28
xne ne en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=0.28 ps=4.58
.ends cdac_drv16

.subckt cdac_drv8 in out en en_b vref vdd vss
xpe pe en_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.56 as=1.16 pd=0.28 ps=8.58
xpi out in pe vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.56 pd=8.58 ps=0.28
xni out in ne vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=0.28
xne ne en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=0.28 ps=2.58
.ends cdac_drv8

.subckt cdac_drv4 in out en en_b vref vdd vss
xpe pe en_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.28 as=0.58 pd=0.28 ps=4.58
xpi out in pe vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.28 pd=4.58 ps=0.28
xni out in ne vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.07 pd=1.58 ps=0.28
xne ne en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.145 pd=0.28 ps=1.58
.ends cdac_drv4

* 2 units and less: minimum devices
.subckt cdac_drvmin in out en en_b vref vdd vss
xpe pe en_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.14 as=0.29 pd=0.28 ps=2.58
xpi out in pe vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.14 pd=2.58 ps=0.28
xni out in ne vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.28
xne ne en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.28 ps=1.42
.ends cdac_drvmin

* P side takes the inverted bit, so a 1 drives its plate to vref; N side takes the bit itself
.subckt cdac_driver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 en en_b
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vref vdd vss

* P side
xp9 db9 bp9 en en_b vref vdd vss cdac_drv16
xp8 db8 bp8 en en_b vref vdd vss cdac_drv8
xp7 db7 bp7 en en_b vref vdd vss cdac_drv4
xp6 db6 bp6 en en_b vref vdd vss cdac_drvmin
xp5 db5 bp5 en en_b vref vdd vss cdac_drvmin
xp4 db4 bp4 en en_b vref vdd vss cdac_drv16
xp3 db3 bp3 en en_b vref vdd vss cdac_drv8
xp2 db2 bp2 en en_b vref vdd vss cdac_drv4
xp1 db1 bp1 en en_b vref vdd vss cdac_drvmin
xp0 db0 bp0 en en_b vref vdd vss cdac_drvmin

* P termination to ground
xpt vdd bpt en en_b vref vdd vss cdac_drvmin

* N side
xn9 d9 bn9 en en_b vref vdd vss cdac_drv16
xn8 d8 bn8 en en_b vref vdd vss cdac_drv8
xn7 d7 bn7 en en_b vref vdd vss cdac_drv4
xn6 d6 bn6 en en_b vref vdd vss cdac_drvmin
xn5 d5 bn5 en en_b vref vdd vss cdac_drvmin
xn4 d4 bn4 en en_b vref vdd vss cdac_drv16
xn3 d3 bn3 en en_b vref vdd vss cdac_drv8
xn2 d2 bn2 en en_b vref vdd vss cdac_drv4
xn1 d1 bn1 en en_b vref vdd vss cdac_drvmin
xn0 d0 bn0 en en_b vref vdd vss cdac_drvmin

* N termination to vref
xnt vss bnt en en_b vref vdd vss cdac_drvmin
.ends cdac_driver
