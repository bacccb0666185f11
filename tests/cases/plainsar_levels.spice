* Eight levels of the plainsar bench, in LSB of 2 vref / 1024, each 0.1 LSB from a major carry.
* Each pair mirrors about mid-scale, so saturating trials of both signs are followed by a decision
* 0.1 LSB from its threshold.
.param level1 = 255.9
.param level2 = 768.1
.param level3 = 767.9
.param level4 = 256.1
.param level5 = 511.9
.param level6 = 512.1
.param level7 = 383.9
.param level8 = 640.1
