* Three level pairs of the shaping bench, in LSB of 2 vref / 1024, code 512 at zero input.
* The first level of a pair leaves a large residue on C_NS, which lifts the second one's shaped code
* a step above its plain code. Each expected code follows from a = 0.497, b = 0.512 and g = 1.0.
* Margins to the nearest threshold in LSB, shaped/plain: 0.23/0.23 0.18/0.20 0.24/0.34 0.18/0.20 0.22/0.31 0.19/0.20
* First levels sit below x.80 because the typical run samples some levels up to 0.05 LSB high.
.param level1 = 250.77
.param level2 = 262.80
.param level3 = 500.66
.param level4 = 523.80
.param level5 = 760.69
.param level6 = 781.80

* codes with shaping on, C_NS cleared by reset before the first
.param shaped_code1 = 250
.param shaped_code2 = 263
.param shaped_code3 = 500
.param shaped_code4 = 524
.param shaped_code5 = 760
.param shaped_code6 = 782

* codes with shaping off
.param plain_code1 = 250
.param plain_code2 = 262
.param plain_code3 = 500
.param plain_code4 = 523
.param plain_code5 = 760
.param plain_code6 = 781
