* Eight-level input of the adc and plainsar benches, from the level1 to level8 of the deck's case file.
* Each level steps 1.65 us after the one before it. That lies between sampling windows for a first
* conversion starting anywhere from 250 to 625 ns, the range that the reset synchroniser allows.

.param dif1 = {(level1-512)*lsb}
.param dif2 = {(level2-512)*lsb}
.param dif3 = {(level3-512)*lsb}
.param dif4 = {(level4-512)*lsb}
.param dif5 = {(level5-512)*lsb}
.param dif6 = {(level6-512)*lsb}
.param dif7 = {(level7-512)*lsb}
.param dif8 = {(level8-512)*lsb}

vinp inpsrc 0 pwl(0 {vcm+dif1/2}
+ 1649n {vcm+dif1/2} 1650n {vcm+dif2/2} 3649n {vcm+dif2/2} 3650n {vcm+dif3/2}
+ 5649n {vcm+dif3/2} 5650n {vcm+dif4/2} 7649n {vcm+dif4/2} 7650n {vcm+dif5/2}
+ 9649n {vcm+dif5/2} 9650n {vcm+dif6/2} 11649n {vcm+dif6/2} 11650n {vcm+dif7/2}
+ 13649n {vcm+dif7/2} 13650n {vcm+dif8/2})
vinn innsrc 0 pwl(0 {vcm-dif1/2}
+ 1649n {vcm-dif1/2} 1650n {vcm-dif2/2} 3649n {vcm-dif2/2} 3650n {vcm-dif3/2}
+ 5649n {vcm-dif3/2} 5650n {vcm-dif4/2} 7649n {vcm-dif4/2} 7650n {vcm-dif5/2}
+ 9649n {vcm-dif5/2} 9650n {vcm-dif6/2} 11649n {vcm-dif6/2} 11650n {vcm-dif7/2}
+ 13649n {vcm-dif7/2} 13650n {vcm-dif8/2})
