# noosar

noosar is a 10-bit fully differential SAR ADC with first-order passive noise shaping, for the
housekeeping channel of a SKY130 microcontroller. It converts at 500 kS/s from an 8 MHz clock,
16 cycles a conversion, from a 1.2 V reference with a 2.4 Vpp differential full scale, and runs
from 1.62 to 1.98 V and -40 to 125 C. The target is 66 dB of SNDR in a 25 kHz band (OSR 10).

After the last decision of a conversion the residue on the DAC's top plates is shared onto a
capacitor C_NS that is never reset in normal operation. C_NS drives a second input pair of the
preamplifier, so every decision of the next conversion is taken on the residue plus the previous
one's share. With the share coefficient a near 0.5 and the second pair's gain g near 1, the
quantization error is shaped by 1 - 0.5 z^-1. A static pin (ns_en) turns the path off and holds
C_NS at the mid-rail, which makes the converter a plain SAR.

The circuit is transistor level on the sky130A PDK, written as hand-made SPICE subcircuits and
simulated in ngspice. The conversion logic is synthesisable SystemVerilog, which runs in Icarus
through ngspice's d_cosim in the whole-circuit benches.

## Block diagram

```
                 sampler                 cdac_array (P and N sides)
 vinp, vinn ──► bottom-plate TGs ──► bottom plates ◄── cdac_driver ◄── dac[9:0]
                                           │
                           top_p, top_n ───┼──────────────────────► preamp main pair ─┐
                                           │                                         ├─► latch ─► dcmp
                                           └─► ns_switch ─► C_NS ─► preamp ns pair ──┘      │
                                                                                            ▼
                       clk, rst_n, en, ns_en ─────────────────────────────────────────► sar_ctrl ─► data[9:0], valid
```

The array is a 5+5 split array of 4 x 4 um cap_mim_m3_1 units. The MSB half sits on top, a
2-unit bridge couples it to topl, which carries the LSB half, a termination unit and a 30-unit
ballast, so the bridge ratio is exactly 1/32 and the ideal code is floor(512 + VIN / LSB) with
1 LSB = 2 VREF / 1024 = 2.344 mV. The input is sampled on the bottom plates, so the top-plate
parasitic only attenuates the residue. Every control line between the logic and the analog
blocks goes through a sky130_fd_sc_hd cell.

| Block | File | Content |
|---|---|---|
| sampler | cells/sampler.spice | 22 bottom-plate TGs, top reset to VREF, topl reset to VCM, all LVT |
| cdac_array | cells/cdac_array.spice, layout/cdac_array.tcl | both sides of the split array with C_NS (32 units and a trim unit), drawn in Magic |
| cdac_driver | cells/cdac_driver.spice | 22 tri-state inverters from VREF with LVT pull-ups |
| ns_switch | cells/ns_switch.spice, layout/ns_switch.tcl | T-switch from top to C_NS with a clamped middle node, and the C_NS clear switch, drawn in Magic |
| preamp | cells/preamp.spice, layout/preamp.tcl | main and ns NMOS pairs into shared res_high_po loads, resistor-defined bias, drawn in Magic |
| latch | cells/latch.spice, layout/latch.tcl | StrongARM latch with kickback cancellation and a set-reset hold, drawn in Magic |
| comparator | cells/comparator.spice | preamp and latch with estimated runs between them |
| adc_core | cells/adc_core.spice | the analog core with its kit-cell interface and estimated wire loads between blocks |
| sar_ctrl | rtl/sar_ctrl.sv | sequencer, SAR register and output register |

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, 0.3 to 1.5 V each |
| vref | in | 1.2 V reference |
| vcm | in | 0.9 V mid-rail |
| clk | in | 8 MHz, 50 % duty |
| rst_n | in | reset, active low, asserted at once and released on a clock edge; also clears C_NS |
| en | in | 1 runs the converter, 0 powers it down to leakage; asserted at once and released on a clock edge |
| ns_en | in | static, 1 enables shaping, 0 disables the path and clears C_NS |
| data[9:0] | out | code of the last conversion, offset binary |
| valid | out | high for one cycle after every conversion |
| vdd, vss | supply | 1.62 to 1.98 V |

## Power-down and reset

With en low the converter draws leakage only. sar_ctrl is held in reset, so the sampler tracks
(top at VREF, topl at VCM, every bottom plate on the input), the drivers and the share are off,
C_NS is held at VCM, data reads 0 and valid stays low. In the preamplifier a PMOS cuts the bias
resistor at its vdd end and an NMOS clamps the bias node to vss, so the tails and loads carry no
current, and the latch is never clocked, so it rests in precharge. In the logic a kit and2 of clk
and the raw en clocks two-flop synchronisers on en and on rst_n and the kit clock gate
(sky130_fd_sc_hd__dlclkp) that feeds every other flop, so nothing toggles behind the and2 while en
is low. en reaches the analog core through a kit buffer and inverter like every other control
line.

en and rst_n both assert the reset at once and release it on a clock edge. The first conversion
starts on the third rising edge after the later of the two rises, or the fourth when it rises
inside the first synchroniser flop's setup window, from the same state as after reset. When en is
the later pin and rises while clk is high, the and2 passes the rest of that clock pulse to the
synchronisers, so the first conversion can start on the second rising edge. A fall of en or rst_n
during a conversion discards it, and no valid carries a partly cleared code. When en rises the
preamplifier's bias node ramps through its 400 kohm resistor and the tail current reaches 97 % of
its final value 295 ns later at slow, before the first sampling instant 596 ns after en, where en
rose 30 ns into a high clock phase (wakeup bench).

The bottom-plate TGs close and open half a cycle after the top switches (falling edges of cycles
0 and 3), so top already holds VREF when the plates swing to a new input. Series poly on the three
largest MSB plates slows their swing to a time constant near 7 ns, and top stays within 0.3 V of
the rails at every corner (the top_range row), where it once rose 0.4 V above vdd.

## Results

The datasheet (doc/datasheet.md) lists every figure with its limit, corner, margin and source, and
doc/corners.md holds the records made outside CI (crossings of the ranges, mismatch of the whole
circuit, the SNDR with the older model set's MIM mismatch, and overrange). Every analog leaf is
drawn (the CDAC array, the sampler, the drivers, the preamp, the latch and the C_NS switch), and
every bench simulates their Magic extractions (capacitance only), with estimated wire loads for
the routing between blocks until the core is assembled as one macro. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low). The
figures below come from `signoff run` of each configuration on this revision's circuits, benches
and logic (commit 0766da4), except the fast standby figure, which comes from `signoff sim` of the
standby bench at fast on the revision before the sampler and drivers were drawn.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| worst code error, eight levels (adc) | 2 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB | whole circuit, extracted blocks |
| worst code error at ff, 1.62 V, 125 C (adc, project row) | 2 LSB | | | 1.10 LSB | whole circuit, extracted blocks |
| model against transistors, eight levels (adc) | 1 LSB | 0 LSB | 0 LSB | 0 LSB | model and whole circuit |
| NTF zero b (coefficients) | 0.46 to 0.54 | 0.510 | 0.516 | 0.510 | extracted blocks |
| residual pole abs(b - g a) (coefficients) | 0.05 | 0.012 | 0.016 | 0.012 | extracted blocks |
| residual pole, worst of 30 mismatch samples (coefficients, project row) | 0.05 | 0.021 | | | extracted blocks |
| whole-circuit share gain (adc, project row) | 0.45 to 0.55 | 0.499 | 0.496 | 0.496 | whole circuit, extracted blocks |
| timing faults (adc, project row) | 0 | 0 | 0 | 0 | whole circuit, extracted blocks |
| top beyond the rails over the run (adc, project row) | 0.3 V | 0 V | 0.160 V | 0.047 V | whole circuit, extracted blocks |
| C_NS droop over 2 us (droop) | 0.25 LSB | | | 0.00008 LSB | extracted blocks |
| resolve time, 0.5 LSB (comparator) | 25 ns | | 1.17 ns at -40 C, 1.37 ns at 125 C | | extracted blocks |
| offset sigma, 30 fixed-seed samples (offset) | 4 mV | 2.04 mV | | | extracted blocks |
| total power (power) | 150 uW | 48.9 uW | | | whole circuit, logic on the kit's transistor netlists |
| standby power, en low (standby, project row) | 1 uW | 0.197 uW (0.015 uW with the clock held low) | | 2.18 uW (not held) | whole circuit, logic on the kit's transistor netlists |
| worst code error of the first three conversions after en rises (wakeup, project row) | 2 LSB | 0.60 LSB | 0.60 LSB | 0.60 LSB | whole circuit, extracted blocks |
| in-band SNDR, -1 dBFS at 1037.6 Hz (model) | 66 dB | 75.50 dB | 76.11 dB | 74.82 dB | model with the corner's block figures |
| in-band SNDR, worst of 30 mismatch samples (model, project row) | 66 dB | 69.15 dB | | | model with each sample's block figures |
| SNR gain of shaping (model, stretch) | 4 dB | 5.38 dB | 5.38 dB | 5.24 dB | model with the corner's block figures |
| codes unlike the expected ones, shaping on and off (shaping, project row) | 0 | 0 of 12 | | | whole circuit, extracted blocks |
| codes unlike floor(level) next to the major carries, ns_en low (plainsar, project row) | 0 | 0 of 8 | 1 of 8, unmet (signoff/pending) | 0 of 8 | whole circuit, extracted blocks |
| logic testbench failures and unknown outputs after reset (logic) | 0 and 0 | 0 and 0 | | | RTL, gate netlist for the reset test |
| routing and antenna violations of sar_ctrl (flow) | 0 | 0 | | | stock OpenROAD flow on sky130_fd_sc_hd |
| worst setup or hold slack of sar_ctrl, 5 % derate (flow) | 0 ns | | 0.89 ns | 0.26 ns | routed sar_ctrl with its extracted SPEF |
| NTF zero of the array alone (array, cdac_array.toml) | 0.46 to 0.54 | 0.498 | | | extracted array |
| resolve time, 0.5 LSB at an attenuation of 0.88 (comparator, comparator.toml) | 25 ns | | 1.19 ns at -40 C, 1.38 ns at 125 C | | extracted preamp and latch |
| C_NS droop over 2 us at an attenuation of 0.88 (droop, ns_switch.toml) | 0.25 LSB | | | 0.00008 LSB | extracted switch, array, preamp and latch |
| NTF zero with the drawn sampler's own switches (coefficients, sampler.toml) | 0.46 to 0.54 | 0.510 | 0.516 | 0.509 | extracted sampler, array, switch and comparator |
| top after sampling 0 V, at the input (sampling, sampler.toml, project row) | 0.25 LSB | 0.057 LSB | 0.070 LSB | 0.068 LSB | extracted sampler, array, switch and comparator |
| full-scale step tracked (sampling, sampler.toml, project row) | 0.1 LSB | | 0.0024 LSB | | extracted sampler, array, switch and comparator |
| worst code error, eight levels (adc, cdac_driver.toml) | 2 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB | whole circuit, all six leaves extracted |
| top 31 ns after the bit 9, 7 and 6 trials (settling, cdac_driver.toml, project row) | 0.1 LSB | | 0.012 LSB | | whole core, all six leaves extracted |
| area from LVS: array, sampler, drivers, preamp, latch, C_NS switch | | 14,236, 551, 509, 2,420, 132 and 143 um2 | | | drawn blocks |

The drawn array passes the kit's DRC and LVS against cells/cdac_array.spice, and its planted fault
(one MSB unit strapped to bit 8) fails LVS. In its own bench at typical the LSB half lies within
0.09 % of its ideal weights, the bridge ratio is 0.031277 against 1/32, and the MSB bits lie within
0.03 fF of their counts of mean units. The C_NS trim stays at one unit, which gives a = 0.498 and
b = 0.510 at typical with every drawn block extracted.

The comparator and droop benches of noosar.toml take their LSB at the top node from VREF and the
attenuation of the array with everything that loads top, measured in the same run: 0.923 (-40 C)
and 0.924 (125 C) at slow, and 0.910 at fast, so one LSB is about 2.16 and 2.13 mV there.

The preamp, the latch and the C_NS switch are drawn to the matching of the plan, and each figure
that their layout sets is printed by a bench beside its schematic value (`signoff sim
signoff/noosar.toml BENCH --corner CORNER --schematic` for the latter):

| Layout figure | Budget | Schematic | Extracted | Bench |
|---|---|---|---|---|
| g, ns pair against main pair | 1.000 +/- 0.01 | 1.000 at every corner | 1.000 at every corner | coefficients |
| outp and outn capacitance, slow, -40 C | within 1 fF | 32.27 and 32.31 fF | 44.91 and 44.87 fF | comparator |
| middle node of the T-switch, a side | 7 fF | 5.32 fF at typical | 6.43, 6.51 and 6.96 fF at typical, slow and fast | coefficients |
| resolve at slow | 2 ns | 0.70 and 0.86 ns | 1.17 and 1.37 ns | comparator |
| offset sigma, 30 samples at typical | 2.2 mV | 2.51 mV | 2.04 mV | offset |
| systematic offset at the top nodes, no mismatch | | +0.02 mV with the schematic latch | -0.02 mV | model |
| area from LVS | preamp 2,500, latch 300, C_NS switch 250 um2 | | 2,420, 132 and 143 um2 | LVS |

The schematic's offset sigma comes from the CI run of the revision before the blocks were drawn,
and its systematic offset from a model run with the drawn preamp and the schematic latch. The
bench's step for the systematic offset is 0.04 mV.

The sampler and the drivers are drawn as one half each, the N side its mirror, with their plate
pins at the array's collector pitch so that both halves can sit under the array's outer corners.
Inside the sampler top runs on metal5 over a metal4 plane on vss down to its reset switch. The
sampling and settling benches print the figures that their layout sets (extracted at slow from
`signoff run` of sampler.toml and cdac_driver.toml on commit 0766da4, schematic from `signoff sim
... --schematic` at slow on the same revision):

| Layout figure | Budget | Schematic | Extracted | Bench |
|---|---|---|---|---|
| largest coupling from a plate to top_p or top_n | 0.05 fF | 0 fF | 0.014 fF (bpt) | sampling |
| largest coupling from smp_top, smp_bot or smp_bot_b to top | 0.05 fF | 0 fF | 0.021 fF | sampling |
| smp_top_b to top_p and to top_n | within 0.2 fF | 0.039 and 0.039 fF | 0.225 and 0.225 fF | sampling |
| capacitance the sampler adds to top_p and top_n | within 0.2 fF | 0.95 and 0.95 fF | 2.94 and 2.94 fF | sampling |
| capacitance the sampler adds to topl_p and topl_n | within 0.2 fF | 0.83 and 0.83 fF | 1.49 and 1.49 fF | sampling |
| each plate, sampler and drivers together, bp9 to bpt | 10 % over the junctions plus 2 fF | 27.9, 15.3, 9.1, 4.4, 4.4, 27.4, 14.5, 7.7, 4.4, 4.4, 1.7 fF | 39.5, 26.2, 19.7, 10.3, 10.4, 38.4, 22.4, 14.9, 11.5, 11.0, 6.3 fF, unmet (signoff/pending) | settling |
| top 31 ns after the bit 9, 7 and 6 trials, slow | 0.1 LSB | 0.010 LSB | 0.012 LSB | settling |
| area from LVS, both sides | sampler 600, drivers 600 um2 | | 551 and 509 um2 | LVS |

Most of the plate route is coupling between neighbouring plate lines at the 0.52 um pitch of the
array's collectors (doc/failures.md). The plate's own capacitance carries no weight, and its
settling, which is what the budget protects, holds with a margin of eight. The schematic's
couplings to top are zero because a schematic has no wiring, and the extracted smp_top_b figure is
the reset PMOS's own drain overlap. The model's bit weights come from a step of each driver's
input on these extractions (benches/weights.sp), and agree with the array bench's within 0.011
LSB at every corner.

The shaping row guards the noise-shaping path itself. Its level pairs are chosen so that the
previous conversion's share lifts the second code of each pair by one (262.80 converts to 263 with
shaping on and to 262 with it off), with about 0.18 LSB of margin at worst, which is close to the
most a pair allows with a near 0.5. The row is the project's own and is not in the locked limits.
The plainsar row does the same for the plain SAR (ns_en low), with eight levels 0.1 LSB from the
carries at 256, 384, 512, 640 and 768, each right after a trial that saturates the preamp.
It holds both the C_NS clear switch (doc/failures.md, plain-SAR codes) and the drawn array's weights
at the major carries to 0.1 LSB. The codes_hot_low_supply row converts the eight levels at ff,
1.62 V, 125 C, a crossing of the ranges where the top-node switches once leaked two codes away
(doc/failures.md).

The whole-circuit benches (adc, shaping, plainsar and power) find each conversion from the logic's
smp_top and read each code half a cycle into its valid pulse, so they stay right wherever reset
puts the first conversion. smp_top is high through reset, so the first conversion starts three
cycles before smp_top first falls, and every later one at a rising edge of smp_top. The input
levels step 1.65 us apart, between the sampling windows of a first conversion anywhere from 250
to 625 ns. The top_range row holds top_p and top_n within 0.3 V of the rails over the adc run, and
the adc bench prints the plates' range beside it.

The model bench simulates the blocks at its corner (coefficients, droop, offset without mismatch,
the array's node capacitances and a .noise run of the preamp) and hands the figures to the
real-number model (model/noosar_model.sv), which runs sar_ctrl itself and converts 8192 samples of
a -1 dBFS sine on bin 17 at 500 kS/s. Every bin from 1 to 409 (24.96 kHz) except the signal counts
as noise and distortion. The bit weights come from the extracted array, so a bridge drawn as three
units (the planted fault bridge_three_units) makes the LSB half weigh 1.47 times its ideal and
takes the SNDR to 49.8 dB at typical. Under mismatch each sample's array bench gives that
sample's weights, and over 30 fixed-seed samples at typical the SNDR lies between 69.36 and
75.44 dB (the sndr_mismatch row). doc/corners.md records the same run with the larger MIM mismatch
of the kit's older model set, made before the comparator and C_NS switch were drawn. The comparator noise is the preamp's whole output noise over
its DC gain, an estimate, since ngspice has no periodic noise analysis. The adc bench runs the
same model on its eight levels with the corner's block figures, without the comparator and kT/C
noise that a transient does not have, and prints the worst difference from the transistors' codes.

The logic bench (benches/logic.tcl) runs sar_ctrl around the model's analog core with ideal block
figures in Icarus. It checks the codes with shaping off and on, the valid strobe, the three charge
rules, ns_en changes and resets in the middle of a conversion. It releases rst_n and en at seven
phases of the clock each, two of them inside the first synchroniser flop's setup window, and
checks that the first conversion starts on the third edge, counting the and2's runt as the first
edge when en rises while clk is high. It drops en at every half cycle of a conversion and around
the share and valid edges, and checks that no valid comes for the discarded conversion, that C_NS
is cleared, that the next conversion is good and that no clock edge passes the and2 while en is
low. It runs the reset test on the RTL and on the gate netlist with the kit's functional cell
models, with rst_n and with en. With shaping on, a level above 1023.5 LSB clips at the top code,
and the next code may then sit up to 0.75 LSB high.

The flow bench takes sar_ctrl with rtl/sar_ctrl.sdc through the stock OpenROAD flow on sky130hd to
its final stage and times the routed block with OpenSTA, one Liberty corner at a time. Its slow and
fast columns are the kit's nearest views (ss at 1.60 V and -40 C, ff at 1.95 V and 100 C), because
there are none at 1.62 V, 1.98 V or 125 C. The worst slack is a hold slack at both corners, on the
feedback of the output register. The violations add the detailed router's DRC report to the
antenna check at the end of routing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
at the three corners and the 30-sample mismatch runs, holds every figure to the specification's
limits, and plants the faults under tests/faults/ in a copy of the tree. There are six
configurations. signoff/noosar.toml judges the whole design against signoff/noosar.limits.toml.
Each drawn block is also judged alone, with DRC, LVS and one row on its extraction:
signoff/cdac_array.toml the array (its NTF zero), signoff/comparator.toml the preamp and latch
(resolve time, benches/comparator_drawn.sp), signoff/ns_switch.toml the C_NS switch with the
array and the comparator as its loads (droop, benches/droop_drawn.sp), signoff/sampler.toml the
sampler with every block that loads top (NTF zero, and the sampling bench's project rows) and
signoff/cdac_driver.toml the drivers in the whole circuit with all six leaves drawn (codes, and the
settling bench's project row). The limits files are
locked copies that are never edited here.

The comparator and droop benches of noosar.toml take the LSB at the top nodes from a lane of
every block that loads top, the undrawn sampler included. A configuration of kind analog holds a
row only on drawn blocks, so the two block configurations run the same circuit and measurements
(benches/comparator_circuit.spice, comparator_measure.spice, droop_circuit.spice and
droop_measure.spice) with the attenuation fixed at 0.88, below the lowest that the lane gives at
any corner. The half-LSB input is then smaller and the droop in LSB larger than in noosar.toml.

| Planted fault (tests/faults/) | Slip | Caught by |
|---|---|---|
| ns_pair_swapped | the preamp's ns inputs swapped where the comparator wires them | residual_pole (coefficients) |
| ns_clear_inverted | the C_NS clear line inverted in adc_core | shaping |
| bridge_three_units | the bridge drawn as three units | sndr (the model's weights from the extraction) |
| msb_unit_on_bit8 | one MSB unit strapped to bit 8 in the layout | LVS of cdac_array.toml |
| ns_finger_on_wrong_load | one finger of the preamp's ns pair drawn with its drain on the wrong load | LVS of comparator.toml |
| mid_strapped_to_ns | the P side's T-switch middle node strapped to ns_p in the layout | LVS of ns_switch.toml |
| gate_on_neighbour_plate | the b5 gate's plate run landed on the b6 plate line in the sampler | LVS of sampler.toml |
| termination_inputs_alike | the N termination's driver input tied to vdd like the P side's | LVS of cdac_driver.toml |
| share_armed_early | the share cycle decoded one cycle early in sar_ctrl | logic_bench |
| reset_sync_without_en | the reset synchroniser cleared by rst_n alone, so power-down freezes the sequencer | logic_bench |

Only a run whose last line is SIGNOFF PASS is signed off.

The Makefile exports MALLOC_PERTURB_=165 to every command it runs. ngspice 45's d_cosim compares
the logic's first output with storage that it never initialised, so without that variable a
whole-circuit bench can lose a control edge depending on what the heap held (doc/failures.md).
A `signoff sim` or `signoff run` typed by hand needs the same variable, for example
`MALLOC_PERTURB_=165 signoff sim signoff/noosar.toml shaping --corner typical`. While rows stand in `signoff/pending`
the last line is SIGNOFF OPEN.

## Building and testing

These commands build and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make rtl` | compiles sar_ctrl for d_cosim and writes its sky130_fd_sc_hd netlist |
| `make model` | compiles the real-number model around sar_ctrl (build/model/model_run.vvp) |
| `make layout` | draws the CDAC array, the sampler, the drivers, the preamp, the latch and the C_NS switch in Magic into build/layout/ |
| `make sim` | builds the logic, the model and the layout, converts the eight test levels at typical on transistors, and ends with a table of each level, its code and its error, and the worst error |
| `make unit` | runs the project's own tests of its measurement scripts |
| `make test` | builds the logic, the model and the layout from source, runs `make unit`, runs `signoff run` on every configuration in signoff/ (noosar.toml, cdac_array.toml, comparator.toml, ns_switch.toml, sampler.toml and cdac_driver.toml), and prints `signoff/pending` |
| `make plots` | draws doc/cdac_array.png and doc/blocks.png from the GDS with KLayout's Python module (`$PYTHON_EXE`), and doc/spectrum.png and doc/share.png with gnuplot from a model and adc run at typical |
| `make mismatch`, `make crossings`, `make overrange`, `make mimmatch`, `make modelmismatch` | the records of doc/corners.md, made with `signoff sim` on signoff/noosar.toml and records/noosar_records.toml, outside CI |

`.ci/run` installs the Debian packages it uses, checks that the tools below are present, and calls
`make sim` and then `make test` on a clean tree. It prints its wall time.

The tools are those of the machine image: ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys with
read_slang, Magic, OpenROAD, tclsh 8.6 with tcllib (math::fourier for the spectra), make, the
sky130A PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` for the flow bench.
`make plots` also needs gnuplot, which it installs from Debian's packages where it is missing. The flow's own `make lvs` is not run,
because it fails as installed. LVS of the drawn blocks is made by signoff with Magic and Netgen.

### Run times

Measured in a clean clone with an empty HOME on 8 cores, one ngspice thread a run (commit
0766da4). The whole `.ci/run` took 3572 s, against an aim of 30 minutes. In noosar.toml the spec
check took 2049 s and the five planted faults 422 s. cdac_driver.toml took 453 s, most of it the
adc bench at three corners, sampler.toml 202 s, and the other block configurations under a
minute each. With eight benches side by side the adc, shaping and plainsar benches took about 7
to 10 minutes at a corner and every model run about 3 minutes, so the 30 mismatch samples of the
model and coefficients benches fill most of the spec check. The runs are about 30 % slower with
the sampler and drivers extracted than with their schematics (one adc run at typical, 8.1 against
6.3 minutes beside other runs), and the model step gained the sampler in its coefficients deck and
the weights deck. Each bench's `minutes` setting in signoff/noosar.toml leaves at least twice the
time that it took in these runs.

## Repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | sar_ctrl, its timing constraints and its d_cosim wrapper |
| model/ | the real-number model of the analog core and its run harness |
| layout/ | the Magic scripts that draw the CDAC array, the sampler, the drivers, the preamp, the latch and the C_NS switch |
| benches/ | ngspice decks, the power, model and logic command benches, and the logic testbenches |
| scripts/ | synthesis, the flow script, the kit-cell netlist writer, and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| records/ | the configuration of the records made outside CI (doc/corners.md) |
| tests/ | the measurement scripts' tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the records at the crossings, the design review table, the design failures met, and the plots |
