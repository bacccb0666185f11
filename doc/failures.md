# Design failures

Each note gives what failed, where it showed, the cause and the fix. Open failures stay listed in
`signoff/pending` until a run shows them fixed.

## Latch kickback flipped half-LSB decisions

The comparator bench resolved a 0.5 LSB input wrong at typical, -40 C. When the StrongARM latch
fires, the faster drain pulls its own input gate down through the input device's Cgd, and the
preamp's 105 kohm load cannot hold the node against it. The kick was larger than the signal.

Fix: each latch input also sees the opposite drain through a half-width device with source and
drain tied, so both inputs get the same kick (cells/latch.spice, `xcancelp` and `xcanceln`).

## Set-reset latch on the regenerating nodes gave hysteresis

With the NAND set-reset latch connected straight to the StrongARM's regenerating nodes, the side
that last went low carried more gate channel, and the decision depended on the previous one. The
offset this added exceeded the 9.6 mV that half an LSB gives at the latch input in the comparator
bench at typical.

Fix: two inverters sit between the regenerating nodes and the set-reset latch. They are in the
same state at every clock edge, so each side sees the same load.

## Plain-SAR codes at slow with shaping off

With ns_en low, 767.9 converts to 768 at slow, one code too high, while 255.9 and 511.9 are right.
The run was the adc deck with ns_en tied low and the levels 255.9, 511.9 and 767.9 repeated over the
eight conversions, in `signoff sim` at slow and typical. At slow all three conversions of 767.9
gave 768; at typical every code was right. This is DR17 in doc/design_review.rst. The suspect is
the C_NS clear switch, about 25 kohm at slow on 1.3 pF, which leaves part of the preamp's drain
kick on ns after the saturating MSB trial. Not fixed yet: the clear switch is to be widened and
the run kept as a bench (`plain_sar_slow` in the pending list).
