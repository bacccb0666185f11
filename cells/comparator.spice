* comparator: preamp and latch, with estimated runs between them

.subckt comparator inp inn nsp nsn clk q qb en_b vdd vss

xpreamp inp inn nsp nsn outp outn en_b vdd vss preamp
xlatch outp outn clk q qb vdd vss latch

* runs between the preamp and the latch and out to the logic, estimates until the core is
* assembled; the inputs' and outputs' own wiring is in the extractions
* The latch sits at the preamp's output edge, about 25 um of metal2 away.
cwireoutp outp vss 2f
cwireoutn outn vss 2f
cwireclk clk vss 3f
cwireq q vss 2f
cwireqb qb vss 2f

.ends comparator
