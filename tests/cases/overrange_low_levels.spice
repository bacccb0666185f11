* Overrange record: -1.1 of full scale first, then in-range levels while C_NS recovers
.param level1 = -51.20
.param level2 = 300.85
.param level3 = 700.45
.param level4 = 512.30
.param level5 = 140.20
.param level6 = 880.60
.param level7 = 420.95
.param level8 = 620.70
