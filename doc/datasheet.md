# noosar datasheet

noosar is a 10-bit fully differential SAR ADC with first-order passive noise shaping, made for
the housekeeping channel of a SKY130 microcontroller. It converts at 500 kS/s from an 8 MHz
clock, 16 cycles a conversion, with a 1.2 V reference and a 2.4 Vpp differential full scale. At
the end of each conversion the residue on the DAC's top plates is shared onto C_NS, which drives
a second input pair of the preamplifier during the next conversion. The quantization error is
then shaped by 1 - 0.51 z^-1, which lifts the in-band SNDR over 25 kHz (OSR 10) by about 5 dB.
With ns_en low the converter is a plain SAR.

The analog core (sampler, split CDAC array with C_NS, bottom-plate drivers, C_NS switch,
preamplifier and StrongARM latch) is hand-written SPICE on the sky130A PDK. The CDAC array, the
preamplifier, the latch and the C_NS switch are drawn in Magic and every bench simulates their
extractions. The sampler and the drivers run from their schematics. The conversion logic,
sar_ctrl, is SystemVerilog on sky130_fd_sc_hd.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, 0.3 to 1.5 V each |
| vref | in | 1.2 V reference, about 2.2 uA average at typical |
| vcm | in | 0.9 V mid-rail, no net current |
| clk | in | 8 MHz, 50 % duty |
| rst_n | in | reset, active low, asserted at once and released on a clock edge, also clears C_NS |
| en | in | 1 runs the converter, 0 powers it down to leakage, asserted at once and released on a clock edge |
| ns_en | in | static, 1 enables shaping, 0 disables the path and clears C_NS |
| data[9:0] | out | code of the last conversion, offset binary, D = floor(512 + VIN / LSB) |
| valid | out | high for one cycle after every conversion |
| vdd, vss | supply | 1.62 to 1.98 V |

One LSB is 2 VREF / 1024 = 2.344 mV of differential input.

## Timing

A conversion takes 16 clock cycles (2 us). The latch fires on the falling edge and its decision is
registered on the next rising edge.

| Cycle | Action |
|---|---|
| 0 | rising edge: top and topl switches on; falling edge: bottom-plate TGs on, the input is tracked |
| 1 to 2 | the input is tracked |
| 3 | rising edge: top and topl switches off (sampling instant); falling edge: bottom TGs off |
| 4 to 13 | one decision a cycle, MSB first |
| 14 | rising edge: final code applied; falling edge: residue shared onto C_NS |
| 15 | rising edge: share off, data and valid updated; falling edge: drivers off |

The input must be settled by the rising edge of cycle 3. A reset or a power-down during a
conversion discards it and clears C_NS. rst_n and en pass through two-flop synchronisers, so the
first conversion starts on the third rising edge after the later of the two rises (the fourth when
it rises inside the first flop's setup window). When en is the later pin and rises while clk is
high, the and2 passes the rest of that clock pulse to the synchronisers, so the first conversion
can start on the second rising edge. After ns_en changes, codes are within the shaped span again by the third
conversion (logic bench).

## Figures

Every figure below was measured on this revision. "Extracted" means that every analog leaf (the CDAC array, the
sampler, the drivers, the preamplifier, the latch and the C_NS switch) was simulated from its Magic
extraction (capacitance only), with estimated wire loads between blocks. "Model" means the real-number model with the
block figures that the model bench measured at the same corner. Corners are typical (tt, 1.8 V,
27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C,
resistors and capacitors low). The margin is taken at the worst corner.

The figures below come from `signoff run` of each configuration on the revision whose circuits,
benches and logic this page describes (commit 0766da4; only this page, the README and the other
documents changed after it). That run simulates every bench at the corners of its rows, and the
30-sample rows (offset, residual pole and SNDR under mismatch) at typical. Figures that no row
holds at a corner (power at slow and fast, standby at fast) come from `signoff sim
signoff/noosar.toml BENCH --corner CORNER` on the same revision.

| Figure | Limit | typical | slow | fast | Worst margin | Source |
|---|---|---|---|---|---|---|
| worst code error, eight levels (adc) | 2 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB | 1.30 LSB | extracted, whole circuit |
| worst code error at ff, 1.62 V, 125 C (adc, project row) | 2 LSB | | | 1.10 LSB | 0.90 LSB | extracted, whole circuit |
| NTF zero b (coefficients) | 0.46 to 0.54 | 0.510 | 0.516 | 0.510 | 0.024 (slow) | extracted |
| residual pole abs(b - g a) (coefficients) | 0.05 | 0.012 | 0.016 | 0.012 | 0.034 (slow) | extracted |
| residual pole, worst of 30 mismatch samples (coefficients, project row) | 0.05 | 0.021 | | | 0.029 | extracted |
| middle-node share m = 1 - a - b (coefficients) | | -0.008 | -0.015 | -0.007 | | extracted |
| middle-node capacitance, a side (coefficients) | 7 fF | 6.43 fF | 6.51 fF | 6.96 fF | 0.04 fF (fast) | extracted switch |
| share gain a (coefficients) | | 0.498 | 0.500 | 0.497 | | extracted |
| ns pair gain g (coefficients) | 1.000 +/- 0.01 | 1.000 | 1.000 | 1.000 | 0.010 | extracted preamp |
| whole-circuit share gain (adc, project row) | 0.45 to 0.55 | 0.499 | 0.496 | 0.496 | 0.046 (slow) | extracted, whole circuit |
| timing faults (adc, project row) | 0 | 0 | 0 | 0 | | extracted, whole circuit |
| top beyond the rails over the run (adc, project row) | 0.3 V | 0 V | 0.160 V | 0.047 V | 0.140 V (slow) | extracted, whole circuit |
| top range over the run (adc) | | 0.027 to 1.775 V | -0.029 to 1.780 V | 0.092 to 2.073 V | | extracted, whole circuit |
| bottom-plate range over the run, a driven node (adc) | | -0.48 to 1.82 V | -0.51 to 1.82 V | -0.43 to 1.83 V | | extracted, whole circuit |
| C_NS droop over 2 us (droop) | 0.25 LSB | | | 0.00008 LSB | 0.25 LSB | extracted |
| resolve time of 0.5 LSB (comparator) | 25 ns | | 1.17 ns at -40 C, 1.37 ns at 125 C | | 23.6 ns | extracted |
| preamp output capacitance, outp and outn (comparator) | within 1 fF | | 44.91 and 44.87 fF at -40 C | | 0.95 fF | extracted preamp and latch |
| comparator offset sigma, 30 samples (offset) | 4 mV | 2.04 mV | | | 1.96 mV | extracted |
| comparator input noise, an estimate from .noise (model) | | 0.27 mV | 0.23 mV | 0.34 mV | | extracted preamp |
| total power (power) | 150 uW | 48.9 uW | | | 101 uW | extracted, logic on the kit's cell netlists |
| standby power, en low (standby, project row) | 1 uW | 0.197 uW | | 2.18 uW (not held) | 0.80 uW | extracted, logic on the kit's cell netlists |
| worst code error of the first three conversions after en rises (wakeup, project row) | 2 LSB | 0.60 LSB | 0.60 LSB | 0.60 LSB | 1.40 LSB | extracted, whole circuit |
| in-band SNDR, -1 dBFS at 1037.6 Hz (model) | 66 dB | 75.50 dB | 76.11 dB | 74.82 dB | 8.82 dB (fast) | model |
| in-band SNDR, worst of 30 mismatch samples (model, project row) | 66 dB | 69.15 dB | | | 3.15 dB | model with each sample's block figures |
| in-band SNDR, stretch (model) | 70 dB | 75.50 dB | 76.11 dB | 74.82 dB | 4.82 dB (fast) | model |
| SNR gain of shaping, stretch (model) | 4 dB | 5.38 dB | 5.38 dB | 5.24 dB | 1.24 dB (fast) | model |
| in-band SNDR with ns_en low (model) | | 70.21 dB | 70.70 dB | 69.74 dB | | model |
| model against transistors, eight levels (adc) | 1 LSB | 0 LSB | 0 LSB | 0 LSB | 1 LSB | model and extracted whole circuit |
| codes unlike the expected ones, shaping on and off (shaping, project row) | 0 | 0 of 12 | | | | extracted, whole circuit |
| codes unlike floor(level) next to the major carries, ns_en low (plainsar, project row) | 0 | 0 of 8 | 1 of 8 (767.90 gives 768), unmet, in signoff/pending | 0 of 8 | | extracted, whole circuit |
| topl range over the run (adc) | | 0.146 to 1.338 V | 0.142 to 1.338 V | 0.148 to 1.337 V | | extracted, whole circuit |
| logic testbench failures (logic) | 0 | 0 | | | | RTL with the model's analog core |
| unknown outputs after reset (logic) | 0 | 0 | | | | RTL and gate netlist in Icarus |
| routing and antenna violations of sar_ctrl (flow) | 0 | 0 | | | | stock OpenROAD flow on sky130hd |
| worst setup or hold slack, 5 % derate (flow) | 0 ns | | 0.89 ns | 0.26 ns | 0.26 ns | routed sar_ctrl with its SPEF |
| NTF zero of the array alone (array, cdac_array.toml) | 0.46 to 0.54 | 0.498 | | | 0.038 | extracted array |
| resolve time at an attenuation of 0.88 (comparator, comparator.toml) | 25 ns | | 1.19 ns at -40 C, 1.38 ns at 125 C | | 23.6 ns | extracted preamp and latch |
| C_NS droop at an attenuation of 0.88 (droop, ns_switch.toml) | 0.25 LSB | | | 0.00008 LSB | 0.25 LSB | extracted switch, array, preamp and latch |
| NTF zero with the sampler's own switches (coefficients, sampler.toml) | 0.46 to 0.54 | 0.510 | 0.516 | 0.509 | 0.024 (slow) | extracted sampler, array, switch, preamp and latch |
| top after sampling 0 V, referred to the input (sampling, sampler.toml, project row) | 0.25 LSB | 0.057 LSB | 0.070 LSB | 0.068 LSB | 0.18 LSB | extracted sampler, array, switch, preamp and latch |
| full-scale input step tracked (sampling, sampler.toml, project row) | 0.1 LSB | | 0.0024 LSB | | 0.098 LSB | extracted sampler, array, switch, preamp and latch |
| worst code error, eight levels (adc, cdac_driver.toml) | 2 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB | 1.30 LSB | extracted, whole circuit |
| top 31 ns after the bit 9, 7 and 6 trials (settling, cdac_driver.toml, project row) | 0.1 LSB | | 0.012 LSB | | 0.088 LSB | extracted, whole core without logic |

The comparator's offset at the converter's input is its sigma at the top node over the top
attenuation: 2.04 mV / 0.915 = 2.23 mV sigma at typical, so 6.7 mV or 2.9 LSB at 3 sigma
(offset bench and model bench, same run). The converter has no offset trim, so this is its
offset error. Under mismatch of every block the whole circuit's codes spread accordingly
(doc/corners.md).

The flow's slow and fast columns are the kit's nearest Liberty views (ss at 1.60 V and -40 C, ff at
1.95 V and 100 C), because the kit has none at 1.62 V, 1.98 V or 125 C. The model is held to the
transistors without its comparator and kT/C noise, because devices are silent in a transient. With
that noise the model differs by one code at most (model_noisy_error_lsb 1 at every corner).

## Area

| Part | Area | Source |
|---|---|---|
| CDAC array with C_NS and its dummy ring, both sides | 14,236 um2 | drawn, LVS of cdac_array.toml |
| preamplifier | 2,420 um2 | drawn, LVS of comparator.toml |
| latch | 132 um2 | drawn, LVS of comparator.toml |
| C_NS switch, both sides | 143 um2 | drawn, LVS of ns_switch.toml |
| sar_ctrl | 4,519 um2 (core 4,029 um2) | die of the stock flow's routed block (flow bench) |
| sampler, both sides | 551 um2 | drawn, LVS of sampler.toml |
| bottom-plate drivers, both sides | 509 um2 | drawn, LVS of cdac_driver.toml |
| whole converter | about 22,500 um2 | the blocks' sum, before the routing between them |

## Power

| Supply | Power at typical |
|---|---|
| VDD, analog core and its kit-cell interface | 35.0 uW |
| VREF | 2.6 uW |
| VCM | 0.0 uW |
| VDD, sar_ctrl on sky130_fd_sc_hd cells | 10.7 uW |
| total | 48.4 uW |

The power bench adds the analog supplies of a whole-circuit run over two conversions to a run of
sar_ctrl alone on the kit's transistor netlists for one conversion with the same decisions
replayed (`signoff sim signoff/noosar.toml power --corner typical`). At fast the same bench gives
74.2 uW and at slow 33.8 uW. The preamplifier takes most of the analog figure (18 uA at typical).

## Power-down

With en low sar_ctrl is held in reset behind its clock gate, the preamplifier's bias is cut at the
resistor and clamped at the bias node, and the sampler tracks the input. The standby bench
averages every supply of adc_core with en low, after the latch has resolved, and adds sar_ctrl on
the kit's cell netlists with en low and the clock running (`signoff sim signoff/noosar.toml standby`).

| Standby figure (standby bench) | typical | fast |
|---|---|---|
| analog core, vdd, vref and vcm | 0.011 uW | 1.544 uW |
| sar_ctrl on the kit's cells | 0.186 uW | 0.632 uW |
| total (row: 1 uW at typical) | 0.197 uW | 2.18 uW |
| total with the clock held low | 0.015 uW | not run |

With the clock held low the logic draws 0.0032 uW at typical, so almost all of the standby figure
is the clock buffer and the and2's input toggling at 8 MHz (`signoff sim signoff/noosar.toml
standby --corner typical` on the revision before the sampler and drivers were drawn; the held
figure adds the analog core's figure with the clock running). At fast, 125 C, the core's vdd figure is leakage of the kit-cell interface and the switches, and
it has not been broken down further. The wake-up bench holds en low, raises it 30 ns into a high
clock phase and converts 514.60, 1000.40 and 23.70 with shaping on, each conversion found from
smp_top and read at its valid pulse. The first level sits 2.6 LSB above the MSB carry, so a first
decision taken on a bias still ramping would cost more than 2 LSB.

| Wake-up figure (wakeup bench) | typical | slow | fast |
|---|---|---|---|
| worst code error of the three conversions (row: 2 LSB) | 0.60 LSB | 0.60 LSB | 0.60 LSB |
| tail bias at 97 % after en rises | 253 ns | 295 ns | 222 ns |
| first sampling instant after en rises | 596 ns | 596 ns | 596 ns |

## Noise and SNDR

The model bench measures the block figures at its corner (a, b, g and the residue's coupling onto
ns from the coefficients bench, the attenuation and C_NS leakage from the droop bench, the
systematic offset from the offset bench without mismatch, the comparator noise from a .noise run
of the preamplifier, and the bit weights and kT/C from the extracted array's node capacitances)
and hands them to the real-number model (model/noosar_model.sv). The model converts 8192 samples
of a -1 dBFS sine on bin 17 (1037.6 Hz) at 500 kS/s, and every bin from 1 to 409 (24.96 kHz)
except the signal counts as noise and distortion.

| Figure at its corner (model bench) | typical | slow | fast |
|---|---|---|---|
| comparator noise at the top node, an estimate | 0.27 mV | 0.23 mV | 0.34 mV |
| sampling kT/C, differential | 0.084 mV | 0.069 mV | 0.104 mV |
| sharing kT/C on C_NS, differential | 0.058 mV | 0.048 mV | 0.072 mV |
| top-node attenuation | 0.917 | 0.923 | 0.910 |
| C_NS leakage over one period | 0.0011 % | 0.0009 % | 0.016 % |
| SNDR, ns_en high | 75.49 dB | 76.03 dB | 74.69 dB |
| SNR, ns_en high | 76.08 dB | 76.58 dB | 75.40 dB |
| SNDR, ns_en low | 70.24 dB | 70.67 dB | 69.69 dB |

The comparator noise is the preamplifier's whole output noise divided by its DC gain, because
ngspice has no periodic noise analysis. The latch's own noise is left out. The SNDR figures are
therefore estimates of the noise and exact for the model's weights and coefficients.

Under mismatch each sample's array bench gives that sample's bit weights to the model. Over 30
fixed-seed samples at typical (the sndr_mismatch row) the SNDR lies between 69.36 and 75.44 dB.
On the revision before the comparator and C_NS switch were drawn, where the same row gave 69.30 to
75.08 dB, a `signoff sim signoff/noosar.toml model --corner typical --samples 30` run outside CI put
the plain SAR between 67.27 and 70.20 dB and the SNR between 75.21 and 76.14 dB, so the spread is
distortion from the weights. These figures rest on the MIM mismatch of the kit's combined models,
which signoff uses (0.47 %um, 0.12 % for a 4 x 4 um unit). The kit's older ngspice model set gives
2.8 %um. With the MIM matching scaled to that figure (`make mimmatch`, doc/corners.md, run on the
revision before the drawn comparator and switch and not repeated since) the same 30 samples give
54.52 to 72.56 dB with a median of 62.72 dB, and 23 of them miss 66 dB. The row
holds the combined models' figure.

![Model output spectrum at typical](spectrum.png)

The plots of this page are drawn by `make plots` (scripts/plots.tcl with gnuplot, and
scripts/layout_png.py for the layout) from one model and adc run at typical on this revision.

## Shaping on transistors

The share updates C_NS as V_NS(n) = a r(n) + b V_NS(n - 1). The plot shows the residue and V_NS
after each of the eight conversions of the adc bench at typical, on transistors and in the model
with the same corner's block figures.

![Residue and V_NS over the eight-conversion run](share.png)

## Mismatch, crossings and overrange

The records below rest on blocks that were schematics when they were made, and have not been
remade on the six drawn leaves (doc/corners.md). Ten fixed-seed mismatch samples of the whole circuit at typical stayed within 1.90 LSB of every
level, with the comparator's offset as the larger part (doc/corners.md). The common shift of the
codes against the ideal loop, which stands for the converter's offset, lies between -0.63 and
+1.13 LSB, and the rest between 0 and 1.0 LSB. Those samples were run on an earlier revision, before
the power-down devices, the synchronisers and the drawn comparator. The comparator offset sigma is
2.04 mV at the top node on this revision with the drawn preamp and latch, 0.94 LSB there. It read
2.51 mV on their schematics and 1.99 mV before the preamplifier gained its power-down devices.
Each change of the netlist changes the fixed-seed draws of every device, and 30 samples estimate a
sigma only to about 13 %.

The adc, coefficients, comparator and droop benches pass at every crossing of the ranges (ss at
125 C and at 1.98 V, ff at -40 C and at 1.62 V), with the typical codes and 0.70 LSB at worst, on
the revision before the drawn comparator and switch (`make crossings`, not repeated since; the
ff, 1.62 V, 125 C crossing is a row and was run on this revision). Levels
near codes 31 and 992 at ff, 1.62 V, 125 C convert within 0.60 LSB with topl between 0.015 and
1.393 V. The ff, 1.62 V, 125 C case first lost two codes to the top-node switches' leakage, which
longer channels mended (doc/failures.md), and it is now a project row.

After +1.1 or -1.1 of full scale the code clips at 1023 or 0, and the next conversion is about
26 LSB off, because C_NS carries half of the large residue. The second conversion after the
overrange is within 1 LSB again. topl stays within 0.098 to 1.385 V (`make overrange` on the
revision before the drawn comparator and switch, not repeated since).

## Layout

![CDAC array layout](cdac_array.png)

The array holds 16 x 24 unit slots of 4 x 4 um cap_mim_m3_1 with one ring of dummies. The MSB
half of each side is point-symmetric about its centre, top straps run on metal4 with one metal5
line over every unit row, and bottom plates leave on metal2 at the lower edge.

![Preamplifier, latch, C_NS switch, sampler and drivers](blocks.png)

From left to right, the preamplifier, the latch, the C_NS switch, the sampler and the drivers are
drawn by layout/preamp.tcl, latch.tcl, ns_switch.tcl, sampler.tcl and cdac_driver.tcl from the kit's MOS and res_high_po generators, with
explicit wires. In the preamplifier the four input devices are split into 16 fingers of W 4 um in
one common-centroid row between two dummies, main and ns fingers alternating, and the twelve tail
units and two bias diodes sit in a second common-centroid row. The loads are two matched snakes
between dummy strips, beside the bias resistor with its power-down switch and clamp. The outputs
swap tracks at the centre line with a tail track between them, so they carry equal metal and
little coupling. The latch is mirror-symmetric about its vertical axis, and each pair of nets that
crosses the axis swaps tracks there. The C_NS switch is one side and its mirror image, with each
middle node on one line of local interconnect and no metal.

| Layout figure | Budget | Schematic | Extracted | Bench |
|---|---|---|---|---|
| g, ns pair against main pair | 1.000 +/- 0.01 | 1.000 at every corner | 1.000 at every corner | coefficients |
| outp and outn capacitance, slow, -40 C | within 1 fF | 32.27 and 32.31 fF | 44.91 and 44.87 fF | comparator |
| middle node of the T-switch, a side | 7 fF | 5.32 fF at typical | 6.43, 6.51 and 6.96 fF at typical, slow and fast | coefficients |
| resolve at slow | 2 ns | 0.70 and 0.86 ns | 1.17 and 1.37 ns | comparator |
| offset sigma, 30 samples at typical | 2.2 mV | 2.51 mV | 2.04 mV | offset |
| systematic offset at the top nodes, no mismatch | | +0.02 mV with the schematic latch | -0.02 mV | model |
| area from LVS | preamp 2,500, latch 300, switch 250 um2 | | 2,420, 132 and 143 um2 | LVS |

The extracted figures come from the CI run above, and the schematic ones from `signoff sim
signoff/noosar.toml BENCH --corner CORNER --schematic` on the same revision, except the offset
sigma, which is the CI run's of the revision before the blocks were drawn, and the systematic
offset, which is a model run with the drawn preamp and the schematic latch. The systematic offset
is read in steps of 0.04 mV. The resolve time grows with the wiring that the preamp's outputs and
the latch's nodes gain, and stays far inside the 25 ns row.

The sampler and the drivers are each one half, the P side, placed twice with the N side mirrored.
Their plate pins sit at the 0.52 um pitch of the array's collectors, and every plate passes
through the sampler on metal2 to the drivers below it. In the sampler the three series poly
strips of b9 to b7 lie beside the gates, and top reaches the reset PMOS on metal5 over a metal4
plane on vss. The drivers stand in two rows of paired tri-state inverters, each PMOS stack folded
about a shared vref strip. The figures that these layouts set are in the README's layout table
(sampling and settling benches), with the plate capacitance over its budget and listed in
signoff/pending.
