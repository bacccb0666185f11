* two levels for the adc_post tests
.param level1 = 998.10
.param level2 = 25.70
