* comparator: preamp and latch, with estimated runs between them

.subckt comparator inp inn nsp nsn clk q qb en_b vdd vss

xpreamp inp inn nsp nsn outp outn en_b vdd vss preamp
xlatch outp outn clk q qb vdd vss latch

* runs between the preamp and the latch and out to the logic, estimates until the core is
* assembled; the inputs' own wiring is in the preamp's extraction
cwireoutp outp vss 4f
cwireoutn outn vss 4f
cwireclk clk vss 3f
cwireq q vss 2f
cwireqb qb vss 2f

.ends comparator
