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

Attempts, each judged with the array bench and the plainsar bench on the extracted array:

| Attempt | Change in layout/cdac_array.tcl | Bit 4, units | Bridge ratio | MSB strays b9 to b5, fF | plainsar misses |
|---|---|---|---|---|---|
| before | metal5 over the MSB rows only | 15.896 | 0.031156 | -0.15 +0.04 +0.12 +0.03 -0.05 | 3 (typical, fast), 2 (slow) |
| 1 | the same metal5 line over every unit row, broken at dummies, straps to the plate edge | 16.010 | 0.031145 | -0.18 -0.01 +0.12 +0.08 -0.02 | 1 at typical |
| 2 | the bridge's metal5 taken over the dummies to the middle MSB row, two middle-row MSB units moved | 16.009 | 0.031287 | -0.20 -0.02 +0.11 +0.07 +0.04 | 2 at every corner (767.9 and 511.9 one code high) |
| 3 | a 2 um centre gap so that the inner column gets the full line, and the MSB positions chosen by their measured weights | 16.014 | 0.031277 | -0.02 +0.02 -0.03 +0.01 +0.03 | 0 at every corner |

After the second attempt the LSB half and the bridge lie within 0.15 % of their ideal weights, and
what is left is bit 9, about 0.2 fF (0.17 LSB) light against the mean MSB unit. Its inner-column
units lose part of their metal5 cover, because the line has to stop 0.6 um short of the centre line.
The shaping bench, whose margins are 0.18 to 0.20 LSB, then converts 781.80 to 782 with shaping
off.

The inner column was only a small part of it (b9 went from -0.20 to -0.16 fF). The rest came from
the bottom-plate tracks on metal2, which couple to the capacitor plate of every top unit they pass
under, about 0.013 fF a unit, and from the middle MSB row, whose units extract about 0.05 fF
above the outer rows' units. Bit 9 has the shortest tracks for its count. The third attempt
measured each of the 30 MSB positions by moving b5 through them, fitted position weights and
track crossings to those runs (within 0.013 fF), and took the best of the point-symmetric
arrangements that the fit ranked first. The strays are the same in fF at every corner.

The same work found that the earlier MSB floorplan was not common centroid, although its comment
said so (the x centroids of b8, b7 and b6 were 4.75, 4.5 and 7.0 columns against 5.0 for the other
bits). The floorplan of the third attempt puts every bit's centroid on b5.

## Top-node leakage at fast with the low supply

At ff and 125 C with the supply at 1.62 V, the adc bench converted 998.10 to 996 (-2.1 LSB) and
25.70 to 27 (+1.3 LSB). The other six levels were right, and at fast with 1.98 V every code was.

During the MSB trial one top node sits near 1.42 V. Two LVT PMOS switches hang on each top node
with their gates at vdd when off: the top reset to vref (cells/sampler.spice, `xtop`, W 2 L 0.35)
and the outer PMOS of the T-switch (cells/ns_switch.spice, `xop1`, W 4 L 0.35). At 1.62 V the
gate is only 0.2 V above that top, and at 125 C both conduct below threshold. An operating point
of each device alone, with drain at 1.42 V and gate and well at 1.62 V, gave 12 nA from `xtop`
into vref and 24 nA from `xop1` into the middle node clamped at 0.9 V. Those 36 nA take about
2 mV, near one LSB at the top node, off top in every cycle it stays high.

A longer channel cuts the leakage by two orders of magnitude, but `xop1` must also carry the
share at slow with 13 kohm or less (DR3), and its channel adds to the middle node, which lowers b
(DR4). The figures below are operating points of the PMOS alone, the leakage at ff, 1.62 V, 125 C
as above and the on-resistance at ss, 1.62 V, -40 C with both ends at 0.92 V (`xtop` with its
source at 1.2 V).

| Device | W / L (um) | Leakage | On-resistance |
|---|---|---|---|
| xtop | 2 / 0.35 | 12 nA | 4.3 kohm |
| xtop | 2 / 1 | 0.16 nA | 13.1 kohm |
| xop1 | 4 / 0.35 | 24 nA | 5.8 kohm |
| xop1 | 6 / 0.5 | 1.7 nA | 9.2 kohm |
| xop1 | 8 / 0.7 | 0.48 nA | 12.5 kohm |
| xop1 | 12 / 1 | 0.27 nA | 12.9 kohm |

Fix: `xtop` is now W 2 L 1, which still settles top with tau near 16 ns at slow against 375 ns of
sampling, and `xop1` is W 8 L 0.7. W 12 L 1 would save only another 0.2 nA for twice the gate
area on the middle node. The inner PMOS `xop2` keeps W 4 L 0.35, because both of its ends stay
near vcm, and a longer device would only add channel charge on C_NS and slow the share. One top
node now leaks about 0.64 nA, less than 0.02 LSB a cycle.

| Figure | Before | After |
|---|---|---|
| codes of 998.10 and 25.70 at fast, 1.62 V (adc) | 996, 27 | 998, 25 |
| worst code error at fast, 1.62 V (adc) | 2.1 LSB | 0.70 LSB |
| model agreement at fast, 1.62 V (adc) | 2 LSB | 0 LSB |
| ntf_zero at typical, slow, fast (coefficients) | 0.510, 0.508, 0.511 | 0.507, 0.513, 0.507 |
| residual_pole at typical, slow, fast (coefficients) | 0.011, 0.009, 0.012 | 0.010, 0.014, 0.011 |
| residual_pole, worst of 30 samples at typical (coefficients) | 0.026 | 0.025 |

The coefficients before the change are those of the last sign-off run in the README.

The slower share (the series pair is now near 18 kohm at slow) shows as the higher pole at slow.
After the change the eight codes at fast, 1.62 V are the same as at typical, slow and fast, with
0.70 LSB at worst. The plainsar bench misses no code at typical, slow and fast, and the shaping
bench none at typical. The figures come from these commands:

```
signoff sim signoff/noosar.toml adc --corner fast --at vdd=1.62 -j 2 --out build/signoff/leak
signoff sim signoff/noosar.toml coefficients --corner typical -j 2 --out build/signoff/leak
signoff sim signoff/noosar.toml adc --corner typical -j 2 --out build/signoff/leak
```

The coefficients bench was run the same way at slow and fast, adc and plainsar at every corner,
and shaping at typical.

## Whole-circuit codes that depended on the environment

In CI, in a fresh clone with an empty HOME, the shaping bench at typical converted its first level,
250.77, to 438, and the five shaped codes after it were as far off, while the six plain codes of
the same run were right. It did so in two CI runs with the same wrong codes, and again with the
exact environment of the failing process (captured from /proc) in its own folder. The same deck
passed in `signoff sim`, in `signoff run --only spec` with another output folder, alone, six at a
time, under ten busy processes, and with any one of the fifteen environment variables removed.
A result that moves with the size of the environment points at memory read before it was written.

valgrind on the failing deck reports conditional jumps on uninitialised heap memory in XSPICE's
digital code models (digital.cm), allocated by the event-state realloc. ngspice's d_cosim code
model (src/xspice/icm/digital/d_cosim/cfunc.mod) allocates its output-state storage with
cm_event_alloc and never writes it before it compares each new output bit of the co-simulation
against it. A bit whose first change happens to equal the leftover value is not passed on, so the
analog blocks keep the bit's initial ZERO until the logic changes it again. Which bit, and
whether any, depends on what the heap held before, which is why the environment moved it.

Fix: the Makefile runs signoff with MALLOC_PERTURB_ set, which makes glibc fill new heap memory
with one fixed byte. The leftover state is then never a valid logic value, so every first change
is passed on. The failing environment converts every code right with it. This is a fault of the
tool, not of the circuit, and a `signoff sim` typed by hand needs the same variable (README).

## Gate netlist refused with the synchronisers' tie cell

After the en and rst_n synchronisers went into sar_ctrl, `make rtl` stopped in
scripts/hd_spice.tcl with "pin LO of ... (sky130_fd_sc_hd__conb_1) is not connected". The first
flop of each synchroniser loads a constant 1, Yosys ties it with conb_1, and hilomap connects
only the HI output. hd_spice treats every unconnected pin as an error, because an open input would
float in ngspice.

Fix: hd_spice lets conb_1 leave either output open and gives the open pin a node of its own
(open_xN_LO). Every other unconnected pin still fails the build.

## Flow stuck on met3 spacing at the right-edge pins

With the synchronisers and the clock gate added, the flow bench timed out after 10 minutes in the
detailed router, which stayed at 4 met3 spacing violations from its third iteration on. The
router's report put them between VSS and the pins data[7] and dcmp on the right edge. At 35 %
utilisation the die came out 70.8 um wide, and the third met4 power stripe (pitch 27.14 um) fell
on the core's right edge at x = 69.2 um. Its via stacks down to the met1 rails carry met3 pads out
to x = 70.02 um, while a pin on that edge starts at 70.03 um, and two of the pins sat on rail rows.

Fix: scripts/flow.tcl sets CORE_MARGIN to 3 um, so a stripe at the core's edge stays more than a
micron from any pin whatever the die size.

## Top above the supply at the start of tracking

The adc bench prints top_max_v = 2.38 V at fast (vdd 1.98 V) and 1.94 V at slow (vdd 1.62 V),
which puts the top reset PMOS's drain junction 0.4 V in forward bias and 2.4 V across its oxide.
The codes do not move. The plates swing to the input with a time constant near 3 ns when the
bottom TGs close, while the top reset needs 16 ns at slow, so top follows a 1.14 V plate step by
about 0.92 of it. At fast the peak comes 1 ns after power-up, where the deck's operating point
leaves top at 1.54 V and the plates near 0.1 V, and every switch closes at once when the logic's
reset state reaches the core.

A slow turn-on was tried in the sampler and is not in the tree, because it moved plain-SAR codes
at slow. A gate driver with a long device in each turn-on path (PMOS W 0.42 L 1.5, NMOS W 0.42
L 10) and a 140 fF MOS capacitor on each TG gate ramped the gates with a 50 % point near 20 and
30 ns, and series poly on b9, b8 and b7 (8, 16 and 32 um of res_high_po) slowed those plates.
The turn-off stayed under 2 ns. The adc bench gave these figures:

| Figure (adc bench) | typical | slow | fast | fast, 1.62 V |
|---|---|---|---|---|
| top_max_v, fast TGs | | 1.94 V | 2.38 V | 1.94 V |
| top_max_v, slow turn-on | 1.551 V | 1.622 V | 1.553 V | 1.492 V |
| top_min_v, slow turn-on | 0.018 V | -0.041 V | 0.082 V | 0.202 V |
| plate range, slow turn-on | -0.48 to 1.78 V | -0.52 to 1.74 V | -0.44 to 1.77 V | -0.35 to 1.83 V |
| worst code error, slow turn-on | 0.70 LSB | 0.70 LSB | 0.70 LSB | 1.10 LSB |

Those come from `signoff sim signoff/noosar.toml adc --corner CORNER -j 1` on commit 2b30275,
the slow figure with fast TGs from the design review and the fast ones from the same command on
the revision before. share_gain stayed within 0.472 to 0.499 and timing_faults at 0. In a 10 to
90 % sense the largest plates took 34 to 37 ns to rise and 11 to 19 ns to fall at slow and fast
(a raw file of the adc deck cut to 2.7 us), short of the 60 ns that was planned.

With that sampler the plainsar bench missed two of its eight codes at slow on a copy of the deck
with a raw file: 767.9 gave 768 and 383.9 gave 384. Without the series poly it missed two
others (767.9 gave 768 and 511.9 gave 512). The sampler of the tree converts all eight right in
the same copy, and the slow turn-on converted all eight right at fast. So the gate driver itself
shifts some conversions by about 0.1 LSB at slow, where every plainsar level sits 0.1 LSB from its
threshold. The cause has not been found.

Four more things were learned on the way:

- With the long device next to the supply, its inverted channel (about 70 fF at L 20) sat at vdd
  and was dumped onto the TG gates when the short switch closed. The gates jumped to 1.1 V within
  a nanosecond and the plates moved in 2 ns, as before. The long device must sit next to the
  gate node.
- An NMOS of L 20 (the longest bin of the kit's model) stopped the transient at slow with
  "timestep too small" 22 ns into the run. L 10 did not.
- Series poly of 16, 32 and 64 um held top at 1.58 V at slow, but the plates were still settling
  191 ns after power-up, when the adc bench releases reset and with it the C_NS clear. The
  preamplifier coupled the top's differential move through the ns pair's gate-drain overlap into
  C_NS (0.27 mV against 0.004 mV), and 998.10 converted to 997 at slow.
- The driver's turn-off devices at L 0.15 leaked 0.35 uA from vdd at fast in power-down, where
  they sit off across the whole supply. At L 0.35 they leaked 0.28 nA.

Fix: the sampler keeps fast bottom TGs, which the logic now closes half a cycle after the top
switches, and only the series poly on b9, b8 and b7 (8, 16 and 32 um) slows those plates to a
time constant near 7 ns at typical. Top then has held VREF for half a cycle when the plates swing,
and it follows them by less than it used to. The adc and plainsar benches on this sampler gave
(`signoff sim signoff/noosar.toml adc --corner CORNER` and the same for plainsar at slow and fast):

| Figure | typical | slow | fast | fast, 1.62 V |
|---|---|---|---|---|
| top range | 0.016 to 1.783 V | -0.041 to 1.786 V | 0.082 to 2.076 V | 0.203 to 1.756 V |
| top_beyond_rails_v (row top_range, 0.3 V) | 0 V | 0.166 V | 0.096 V | 0.136 V |
| plate range | -0.48 to 1.83 V | -0.52 to 1.82 V | -0.44 to 1.84 V | -0.35 to 1.79 V |
| worst code error | 0.70 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB |
| plainsar misses | | 0 | 0 | |

The cause of the gate driver's shift at slow is still not known.

## Standby power of the clocked logic

The standby bench draws 7.19 uW at typical with en low, against the 1 uW row. The analog core
takes 0.011 uW of it (vdd 0.010, vref 0.001 and vcm 0.001 uW), and the preamp's load drop is
1.2 mV, so its tail is off. The other 7.17 uW is sar_ctrl on the kit's cells. en only holds its
flops in reset, and every one of them still sees the 8 MHz clock through the tree. At fast the
bench gives 17.91 uW, 16.37 uW of it in the logic and 1.54 uW in the core's vdd. Where that
0.78 uA goes at 125 C has not been broken down. The sampler and the preamp in their power-down
state take 0.2 nA and 2.4 nA of it (operating points at ff, 125 C).

Fix: a kit and2 of clk and the raw en clocks the en and rst_n synchronisers and the kit clock
gate, and every other flop of sar_ctrl sits behind the gate, so no flop is clocked while en is
low. The standby bench then gave 0.197 uW at typical (0.186 uW of it in the logic) and 2.18 uW at
fast (0.63 uW in the logic, 1.54 uW in the core's vdd).

## Block configurations refused the top-node lane

The first comparator.toml ran benches/comparator.sp, which takes its half-LSB input from a lane
of every block that loads top (benches/top_lsb.spice), the sampler included. signoff judged the
resolve row "met on the schematic" and failed it, because a configuration of kind analog holds a
row only on drawn blocks and the sampler is not drawn. The droop bench in ns_switch.toml has the
same lane.

Fix: both benches are split into a circuit and a measurement include, shared by two decks each.
benches/comparator.sp and droop.sp keep the lane in noosar.toml. comparator_drawn.sp and
droop_drawn.sp, used by the block configurations, fix the attenuation at 0.88, below the 0.91 to
0.93 that the lane gives at any corner, so they test a smaller input and read a larger droop.

## Model bench lost the preamp's load noise

The model bench checks that the preamp's poly loads make noise, because a resistor model without
noise once read as a quiet comparator. It named the loads' noise vectors by their schematic
instances (xloadp, xloadn). Once the preamp ran from its extraction, whose devices are numbered
by Magic, ngspice stopped the run on the unknown vector and the sndr rows gave no value.

Fix: scripts/model_params.tcl finds each load in the cells as the one res_high_po from vdd to its
output, and follows the kit's fixed-width model into its x0 (tests in
tests/test_model_params.tcl).

## Planted ns pair swap no longer reached the simulation

The planted fault ns_pair_swapped swapped the ns pair's gates in cells/preamp.spice. With the
preamp simulated from its layout, the patched schematic was never simulated, and the residual
pole row no longer caught it.

Fix: the fault swaps the ns inputs where cells/comparator.spice wires the preamp, a slip at the
level that is still schematic, and residual_pole catches it again.

## Middle node of the drawn T-switch over its budget

The first drawn ns_switch gave 7.80 fF on each middle node at typical against a budget of 7 fF
(5.32 fF on the schematic). Its devices gave about 5.0 fF and its wiring 2.48 fF, a 6.45 um
metal2 spine and local interconnect along the mid strips, which coupled to the top and ns strips
beside them and to the share_b gates. These attempts followed, each measured by the coefficients
bench at typical (mid_p_ff):

| Attempt | mid |
|---|---|
| metal1 on the mid strips only where wires land, which took 0.6 fF off the extracted wiring | 7.80 fF |
| contacts on mid cut back to short windows, same floorplan (not kept, about 1 kohm more in the PMOS path) | 7.15 fF |
| new floorplan: mid on one local interconnect line down one column, no metal on mid, xop1 contacted on 2.5 um of its strip | 6.55 fF (7.08 fF at fast) |
| the same with xop1 contacted on 1.5 um of its strip | 6.43 fF (6.96 fF at fast) |

The last layout is in the tree. It meets the budget at every corner, by 0.04 fF at fast, where
the junctions are largest. The mid strip of the series NMOS pair is 0.29 um wide, the least that
the generator's single-finger cells allow.

## Drawn latch moved the codes next to the carries

With the first drawn latch the plainsar bench missed four of its eight codes at every corner and
the shaping bench three of its twelve at typical. Every level 0.1 LSB above a threshold (768.1,
256.1, 512.1 and 640.1) converted one code low, and the worst code error of the adc bench rose
from 0.70 to 1.10 LSB. The model bench's comparator offset, with no mismatch, was -0.37 mV at the
top nodes with the drawn latch and +0.02 mV with its schematic (the drawn preamp in both runs),
about 0.17 LSB. Each pair of nets that crosses the latch's axis (the drains, set_b and reset_b,
q and qb) did so with one net over the other, so drain_p and drain_n differed by 0.078 fF (2 %),
enough to unbalance the StrongARM's integration phase by about 3 mV at the latch input.

Fix: each crossing pair swaps tracks at the axis in a small step, so both nets run the same
lengths on the same layers. The net that stays on metal2 gets dummy via stacks mirroring the other
net's vias, and clk runs on local interconnect clear of the crossings. One crossing is left that
cannot be mirrored, so set_b's tabs were trimmed against it on the model bench's offset. The
offset is then -0.02 mV (the bench's step is 0.04 mV), drain_p and drain_n lie 0.008 fF apart,
and the plainsar bench converts all eight codes at typical.

## Plate settling at slow with the first driver sizes

The settling bench (benches/settling.sp, `signoff sim` at slow on the schematic drivers and
sampler) left top 0.117 LSB from its final value 31 ns after the bit 7 trial, against the 0.1 LSB
of the settling row, while the bit 9 trial was at 0.006 LSB. The waveforms showed every pull-down
done within about 5 ns and every pull-up from 0 V to vref with a time constant near 4.6 ns after
a 5 ns delay. The bit 7 trial is the hard one, because bit 8 drops while bit 7 rises, so on each
side one plate falls quickly and the other climbs slowly through a two-PMOS stack with only 1.2 V
of gate drive.

Fix: every pull-up pair of cells/cdac_driver.spice is twice as wide (W 8, 4, 2 and 1 for the
16, 8, 4 and 2-unit drivers), with the junctions scaled. The same bench then gave 0.0135 LSB for
bit 7, 0.005 for bit 6 and 0.0006 for bit 9 at slow.

## Bit weights from top steps read the preamp's input capacitance

The first weights bench (benches/weights.sp) stepped each driver's input with the comparator on
top, as in the core, and read each bit's weight from the differential top step. At typical the
weights differed from the array bench's by +1.6 LSB on bit 7, -0.55 on bit 5 and -0.49 on bit 4,
and the model's SNDR fell from 75.5 dB to 52.1 dB. The preamp's input capacitance is about 4 %
lower a few hundred LSB away from zero residue than at zero, so a step between two such levels
reads that nonlinearity as a weight error. With the preamp powered down the worst bit still moved
by 0.34 LSB.

The conversion never sees this, because every decision is taken near zero residue, where the
preamp's gates hold their sampled charge again. Only the charge that each bit moves counts.

Fix: the weights bench leaves the comparator off top. A linear load on top scales every step
alike, and the scaling to 1024 LSB removes it. Without the comparator every bit agrees with the
array bench within 0.01 LSB on the schematic sampler and drivers. A bench that reads weights on
the assembled core, where the comparator cannot be taken off, has to step each bit about zero
residue or read charge instead of voltage.

## Plate route over its budget in the drawn sampler and drivers

The plan budgets each plate's added capacitance, sampler and driver together, at 10 % over the
schematic's junctions plus 2 fF of route. The drawn sampler adds 2.6 to 4.9 fF of wiring a plate
(3.9, 4.7 and 4.9 fF on bp9, bp8 and bp7 on the array's side of the poly) and the drivers 1.8 to
4.6 fF, from `signoff extract` of each block. Most of it is coupling between neighbouring plate
lines, which run 0.52 um apart (the array's collector pitch) through the sampler's whole height
and fan out in the drivers, at about 0.09 fF a um for two such lines.

| Attempt on the drivers | Worst plate | Sum of eleven | Kept |
|---|---|---|---|
| first floorplan, two rows of paired drivers, plates fanned out on metal2 | 4.63 fF (bp4) | 33.3 fF | yes |
| rows swapped and the lower row's climbs on metal3 | 4.04 fF (bp4) | 35.0 fF | no, bits 9 to 5 rose to 3.4 to 4.0 fF and the area to 554 um2 |
| column gap widened from 0.90 to 1.40 um | not extracted | | no, the exits moved into the fan-out and shorted four plate pairs |

On the sampler, spreading the three metal2 runs from the poly to the column to 0.8 um brought
bp8 and bp7 down from about 5.5 fF to the figures above. The budget stands unmet in
signoff/pending. What it protects is plate settling, which the settling row measures on the
extracted drivers and sampler: 0.013 LSB at slow against 0.1 LSB.

## Plain-SAR code next to the 768 carry at slow with the drawn sampler

With the sampler and the drivers simulated from their extractions, the plainsar bench converted
767.90 to 768 at slow (`signoff run signoff/noosar.toml`), while typical and fast stayed at 0 of 8.
With the drawn drivers and the schematic sampler the code was right (767), and with the drawn
sampler and the schematic drivers it was 768 again, so the sampler moves it.

The differential top at the bit 8 decision of that conversion (the latch edge at 5189 ns) was
+0.015 mV with the drawn sampler and +0.050 mV with its schematic, against about +0.21 mV for an
ideal 0.1 LSB. Most of the gap is the array's: its weights at slow put w9 + w8 at 767.945 of
1024 (the LSB half 0.05 LSB heavy), so the level lies only 0.045 LSB under the threshold, and the
comparator's systematic offset at slow is -0.02 mV. Over the other conversions the drawn and the
schematic sampler gave top within 0.01 to 0.02 mV at each decision near zero, so the drawn sampler
shifts the decisions by about 0.01 LSB, which is enough here. The sampler's static figures do not
explain it: its stepped weights differ from the schematic's by under 0.01 LSB on every bit, and
its P and N sides extract alike.

Not fixed yet. The row stands in signoff/pending. The margin that the level was chosen for (0.1
LSB) is mostly spent by the array's bridge before the sampler is drawn, so the first place to look
is the bridge ratio (0.031277 against 1/32 on the array bench), then the sampler's injection at
the sampling instant with the input at 0.5 of full scale.
