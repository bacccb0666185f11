* comparator: preamp and latch, with estimated wire loads

.subckt comparator inp inn nsp nsn clk q qb en_b vdd vss

xpreamp inp inn nsp nsn outp outn en_b vdd vss preamp
xlatch outp outn clk q qb vdd vss latch

* wire loads, estimates until the comparator is drawn
cwireinp inp vss 5f
cwireinn inn vss 5f
cwirensp nsp vss 5f
cwirensn nsn vss 5f
cwireoutp outp vss 4f
cwireoutn outn vss 4f
cwireclk clk vss 3f
cwireq q vss 2f
cwireqb qb vss 2f

.ends comparator
