* Levels of the adc crossing record at ff, 1.62 V, 125 C, two of them near codes 31 and 992,
* where topl swings farthest and its reset switch is closest to forward bias.
.param level1 = 992.15
.param level2 = 31.40
.param level3 = 700.45
.param level4 = 300.85
.param level5 = 991.60
.param level6 = 880.60
.param level7 = 31.85
.param level8 = 420.95
