* three levels for the sim_table tests
.param level1 = 998.10
.param level2 = 25.70
.param level3 = 700.45
