* Eight input levels of the adc bench, in LSB of 2 vref / 1024, code 512 at zero input.
* The first conversion after reset is at +0.95 of full scale with a fraction below 0.2 LSB.
.param level1 = 998.10
.param level2 = 25.70
.param level3 = 700.45
.param level4 = 300.85
.param level5 = 512.30
.param level6 = 880.60
.param level7 = 140.20
.param level8 = 420.95
