* Overrange record: +1.1 of full scale first, then in-range levels while C_NS recovers
.param level1 = 1075.20
.param level2 = 700.45
.param level3 = 300.85
.param level4 = 512.30
.param level5 = 880.60
.param level6 = 140.20
.param level7 = 420.95
.param level8 = 620.70
