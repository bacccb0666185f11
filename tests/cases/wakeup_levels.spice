* Three levels of the wakeup bench, in LSB of 2 vref / 1024, code 512 at zero input.
* The first sits 2.6 LSB above the MSB carry, so a wrong first decision from a bias that is still
* ramping costs more than 2 LSB. Then a step to near full scale and a full-scale step back.
.param level1 = 514.60
.param level2 = 1000.40
.param level3 = 23.70
