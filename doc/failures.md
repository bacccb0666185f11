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

With ns_en low, the plainsar bench converted four of its eight levels one code off at slow on the
schematic: 767.9 gave 768, 256.1 gave 255, 383.9 gave 384 and 640.1 gave 639. Typical was right.
Each of these decisions is 0.1 LSB from its threshold and comes right after a trial that saturated
the preamp, and each wrong decision repeats that trial's. The design review lists the case as DR17.

When the main pair saturates, the preamp's outputs swing by about 0.68 V differential and kick ns
through the ns pair's gate-drain capacitance. In that slow run ns_p - ns_n peaked at 1.7 mV in the
MSB trial and at 1.3 mV after the swing back, and with the clear switch at W 1 (tau 38 ns on C_NS)
0.45 mV was still there when the next latch fired. That is 0.21 LSB at the top node, against a
residue of 0.15 LSB on 767.9. The preamp itself had nearly recovered by then. Its output differed
from its gain times the sum of top and ns by about 0.02 LSB at the same instant, a tenth of the kick.

Fix: the clear switch is four times wider (cells/ns_switch.spice, `xrp` and `xrn`). In the same
bench tau drops to 11 ns, 0.01 mV is left at the latch edge and every code is right at typical,
slow and fast. The added junction lowers a at typical from 0.4969 to 0.4965 (coefficients bench),
far below the step of the C_NS trim unit, and raises the droop at fast from 0.00010 to 0.00018 LSB.

## LSB half light in the extracted array

Once the benches simulated the drawn array, the plainsar bench converted 768.1, 256.1 and 640.1
one code low at typical and fast (768.1 was right at slow), where the schematic array gave every
code right. The decisions concerned are the first after a 32-code carry, so the fault sits in the
weights rather than in the comparator.

Magic's capacitance-only extraction adds to every unit a coupling from its top metal to its own
metal3 plate, about 2.2 fF beside the 34.4 fF of the kit's capacitor. The MSB units, whose top is
joined by a metal5 line over each row, get 2.32 fF a unit, and the LSB units 2.10 fF. In the array
bench at typical bit 4 reads 15.90 MSB units and the bridge ratio 0.031156, so the LSB half
weighs 0.95 % light at top and each 32-code carry is about 0.3 LSB wide.
