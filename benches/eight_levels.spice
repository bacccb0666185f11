* Eight-level input of the adc and plainsar benches, from the level1 to level8 of the deck's case file.
* Each level steps in cycle 8 of the conversion before its own, so it has settled long before sampling.

.param dif1 = {(level1-512)*lsb}
.param dif2 = {(level2-512)*lsb}
.param dif3 = {(level3-512)*lsb}
.param dif4 = {(level4-512)*lsb}
.param dif5 = {(level5-512)*lsb}
.param dif6 = {(level6-512)*lsb}
.param dif7 = {(level7-512)*lsb}
.param dif8 = {(level8-512)*lsb}

vinp inpsrc 0 pwl(0 {vcm+dif1/2}
+ 1249n {vcm+dif1/2} 1250n {vcm+dif2/2} 3249n {vcm+dif2/2} 3250n {vcm+dif3/2}
+ 5249n {vcm+dif3/2} 5250n {vcm+dif4/2} 7249n {vcm+dif4/2} 7250n {vcm+dif5/2}
+ 9249n {vcm+dif5/2} 9250n {vcm+dif6/2} 11249n {vcm+dif6/2} 11250n {vcm+dif7/2}
+ 13249n {vcm+dif7/2} 13250n {vcm+dif8/2})
vinn innsrc 0 pwl(0 {vcm-dif1/2}
+ 1249n {vcm-dif1/2} 1250n {vcm-dif2/2} 3249n {vcm-dif2/2} 3250n {vcm-dif3/2}
+ 5249n {vcm-dif3/2} 5250n {vcm-dif4/2} 7249n {vcm-dif4/2} 7250n {vcm-dif5/2}
+ 9249n {vcm-dif5/2} 9250n {vcm-dif6/2} 11249n {vcm-dif6/2} 11250n {vcm-dif7/2}
+ 13249n {vcm-dif7/2} 13250n {vcm-dif8/2})
