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
                           clk, rst_n, ns_en ─────────────────────────────────────────► sar_ctrl ─► data[9:0], valid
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
| ns_switch | cells/ns_switch.spice | T-switch from top to C_NS with a clamped middle node, and the C_NS clear switch |
| preamp | cells/preamp.spice | main and ns NMOS pairs into shared res_high_po loads, resistor-defined bias |
| latch | cells/latch.spice | StrongARM latch with kickback cancellation and a set-reset hold |
| comparator | cells/comparator.spice | preamp and latch with estimated wire loads |
| adc_core | cells/adc_core.spice | the analog core with its kit-cell interface and estimated wire loads between blocks |
| sar_ctrl | rtl/sar_ctrl.sv | sequencer, SAR register and output register |

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, 0.3 to 1.5 V each |
| vref | in | 1.2 V reference |
| vcm | in | 0.9 V mid-rail |
| clk | in | 8 MHz, 50 % duty |
| rst_n | in | asynchronous reset, active low, also clears C_NS |
| ns_en | in | static, 1 enables shaping, 0 disables the path and clears C_NS |
| data[9:0] | out | code of the last conversion, offset binary |
| valid | out | high for one cycle after every conversion |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from the schematic (no block is drawn yet), from the `signoff run
signoff/noosar.toml` inside one `.ci/run` of this revision in a clean clone. The logs of each
bench are in build/signoff/noosar/spec/ after such a run. Corners are
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff,
1.98 V, 125 C, resistors and capacitors low).

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| worst code error, eight levels (adc) | 2 LSB | 0.70 LSB | 0.70 LSB | 1.10 LSB | schematic, whole circuit |
| NTF zero b (coefficients) | 0.46 to 0.54 | 0.512 | 0.510 | 0.514 | schematic array |
| residual pole abs(b - g a) (coefficients) | 0.05 | 0.015 | 0.013 | 0.017 | schematic array |
| share coefficient a (coefficients) | | 0.497 | 0.498 | 0.496 | schematic array |
| ns pair gain g (coefficients) | | 1.000 | 1.000 | 1.000 | schematic |
| C_NS droop over 2 us (droop) | 0.25 LSB | | | 0.0001 LSB | schematic array |
| resolve time, 0.5 LSB (comparator) | 25 ns | | 0.71 ns at -40 C, 0.87 ns at 125 C | | schematic |
| preamp gain (comparator) | | | 8.3 at -40 C, 6.5 at 125 C | | schematic |
| offset sigma, 30 fixed-seed samples (offset) | 4 mV | 1.99 mV | | | schematic |
| total power (power) | 150 uW | 47.1 uW | | | schematic, logic on the kit's transistor netlists |
| codes unlike the expected ones, three level pairs with shaping on and off (shaping, project row) | 0 | 0 of 12 | | | schematic, whole circuit |
| topl range over the run (adc) | | 0.139 to 1.385 V | 0.137 to 1.384 V | 0.141 to 1.373 V | schematic, whole circuit |

The shaping row guards the noise-shaping path itself. Its level pairs are chosen so that the
previous conversion's share lifts the second code of each pair by one (262.80 converts to 263 with
shaping on and to 262 with it off), with about 0.18 LSB of margin at worst, which is close to the
most a pair allows with a near 0.5. The row is the project's own and is not in the locked limits.

The power at typical splits into 35.0 uW from VDD for the analog core, 2.0 uW from VREF, no net
draw from VCM, and 10.1 uW for sar_ctrl on sky130_fd_sc_hd cells with the recorded decisions of
one conversion replayed.

The in-band SNDR, the model's agreement with the transistors, the logic testbench and reset test,
and the flow's violations and slack are not measured yet, because the model, the logic testbench
and the flow script are not built. These rows and every other open item are listed, with their
reasons, in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
at the three corners and the 30-sample mismatch runs, holds every figure to the specification's
limits, and plants the faults under tests/faults/ in a copy of the tree. There are two
configurations. signoff/noosar.toml judges the whole design against signoff/noosar.limits.toml,
and signoff/cdac_array.toml judges the drawn array alone (DRC, LVS and its NTF zero) against
signoff/cdac_array.limits.toml. Both limits files are locked copies that are never edited here.
Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`
the last line is SIGNOFF OPEN.

## Building and testing

These commands build and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make layout` | draws the CDAC array in Magic into build/layout/cdac_array.gds |
| `make plots` | draws doc/cdac_array.png from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make sim` | converts the eight test levels at typical on transistors and prints each code and its error |
| `make test` | builds the logic and the layout from source, runs the project's own tests of its measurement scripts, runs `signoff run` on every configuration in signoff/ (noosar.toml and cdac_array.toml), and prints `signoff/pending` |

`.ci/run` installs the Debian packages it uses, checks that the tools below are present, and calls
`make test`. It prints its wall time.

The tools are those of the machine image: ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys with
read_slang, Magic, tclsh 8.6 with tcllib, make, and the sky130A PDK under `$PDK_ROOT`.

### Run times

Measured in a clean clone with an empty HOME on 8 cores, one ngspice thread a run. The
whole-circuit adc deck (16.3 us, eight conversions) takes about 96 s at one corner and the
shaping deck (24.3 us, twelve conversions) about 2.5 minutes. In the whole `.ci/run` (353 s wall
time) the spec check took 195 s and the two planted faults 157 s. Each bench's `minutes` setting
in signoff/noosar.toml leaves several times its measured run time.

## Repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | sar_ctrl and its d_cosim wrapper |
| layout/ | the Magic script that draws the CDAC array |
| benches/ | ngspice decks and the power command bench |
| scripts/ | synthesis, the kit-cell netlist writer, and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the measurement scripts' tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table, the design failures met and the array's layout picture |
