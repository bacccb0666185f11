# Corners, crossings, mismatch and overrange

The sign-off corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V,
125 C). The specification's ranges also allow the crossings between them, and the records below
were made at those crossings, under mismatch and beyond full scale. They are made by `make
crossings`, `make mismatch`, `make mimmatch` and `make overrange`, outside CI, with `signoff sim` on the
extracted array and the schematics of the other blocks. Every figure here comes from those runs
on the tree that holds the longer top-node switches (doc/failures.md, top-node leakage), unless a
line says otherwise. None of these records has been made again since the preamp, the latch, the C_NS
switch, the sampler and the drivers were drawn, so they rest on those blocks' schematics. Every
record target (`make crossings`, `make mismatch`, `make overrange`, `make mimmatch` and the new
`make modelmismatch`, the model bench over 30 samples at slow and at fast) now runs on the six
drawn leaves, but none has been run on them yet. Measured outside these records on the four drawn
leaves, the whole-circuit mismatch run at typical gave 2.10 LSB in 2 of 10 samples, mostly
comparator offset.

## Crossings

Each crossing ran the adc, coefficients, comparator and droop benches once. The comparator bench
runs at -40 C and 125 C at every corner, because its row asks for both temperatures.

| Crossing | Command | Codes (adc) | Worst code error | topl range | NTF zero | Residual pole | Droop | Resolve |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | `signoff sim signoff/noosar.toml adc coefficients comparator droop --corner slow --at temp=125 --samples 0` | 998 25 700 301 512 880 140 421 | 0.70 LSB | 0.058 to 1.387 V | 0.503 | 0.006 | 0.00007 LSB | 0.87 ns |
| ff, 1.98 V, -40 C | `... --corner fast --at temp=-40 --samples 0` | the same | 0.70 LSB | 0.146 to 1.379 V | 0.513 | 0.016 | 0.000003 LSB | 0.33 ns |
| ss, 1.98 V, -40 C | `... --corner slow --at vdd=1.98 --samples 0` | the same | 0.70 LSB | 0.138 to 1.392 V | 0.511 | 0.012 | 0.000003 LSB | 0.45 ns (-40 C), 0.60 ns (125 C) |
| ff, 1.62 V, 125 C | `... --corner fast --at vdd=1.62 --samples 0` | the same | 0.70 LSB | 0.012 to 1.386 V | 0.503 | 0.008 | 0.00017 LSB | 0.51 ns (-40 C), 0.62 ns (125 C) |

The fast -40 C run also converted at ff, 1.62 V, -40 C, because the project row
codes_hot_low_supply was added while it ran, and gave the same codes (0.70 LSB, topl 0.147 to
1.388 V).

Before the top-node switches were lengthened, the ff, 1.62 V, 125 C crossing converted 998.10 to
996 and 25.70 to 27 (2.1 LSB), and the model agreed to 2 LSB only. That case is now held by the
project row codes_hot_low_supply in signoff/noosar.toml, so every CI run converts it.

### Levels near codes 31 and 992 (DR2)

`signoff sim records/noosar_records.toml carries --corner fast` converts eight levels at ff,
1.62 V, 125 C (the row's own supply), four of them near codes 31 and 992, where topl swings
farthest (tests/cases/carries_levels.spice). The codes are 992, 31, 700, 301, 991, 880, 32 and 421,
0.60 LSB at worst, the same as the model's. topl stays within 0.015 to 1.393 V.

### Node ranges

Over the eight-conversion run the top nodes reach 1.91 to 1.96 V and the bottom plates -0.58 to
1.92 V at these crossings. Both happen for a few nanoseconds and on driven nodes: top spikes when
the sampling switches close at cycle 0, and a plate dips below ground when a large plate and its
neighbour switch together in a trial while the driver is still turning on. The plates are driven
then, so the junction current comes from the driver and no charge leaves the top plates. The
codes at every crossing are the same as at typical.

## Mismatch

`make mismatch` runs the adc bench at typical over ten fixed-seed samples, every block with its
mismatch (`signoff sim records/noosar_records.toml adc --corner typical --samples 10`). The
comparator's offset moves all eight codes alike, so each sample's codes are compared with the
ideal loop's codes for the same levels (the model with ideal figures). Their mean difference
stands for the offset, and the largest departure from that mean is the rest (DAC weights and
coefficients).

| Sample | Codes | Worst code error | Common shift (offset) | Rest |
|---|---|---|---|---|
| no mismatch | 998 25 700 301 512 880 140 421 | 0.70 LSB | 0.000 LSB | 0.000 LSB |
| 1 | 999 26 701 301 512 881 140 421 | 0.90 LSB | 0.500 LSB | 0.500 LSB |
| 2 | 999 26 701 301 513 881 141 421 | 0.90 LSB | 0.750 LSB | 0.750 LSB |
| 3 | 1000 26 701 302 513 881 141 422 | 1.90 LSB | 1.125 LSB | 0.875 LSB |
| 4 | 997 25 699 300 512 880 139 420 | 1.45 LSB | -0.625 LSB | 0.625 LSB |
| 5 | 997 25 700 300 512 880 140 421 | 1.10 LSB | -0.250 LSB | 0.750 LSB |
| 6 | 998 25 700 301 512 880 140 421 | 0.70 LSB | 0.000 LSB | 0.000 LSB |
| 7 | 997 25 700 300 512 880 140 420 | 1.10 LSB | -0.375 LSB | 0.625 LSB |
| 8 | 997 25 700 300 512 880 140 420 | 1.10 LSB | -0.375 LSB | 0.625 LSB |
| 9 | 999 27 701 301 513 881 141 422 | 1.30 LSB | 1.000 LSB | 1.000 LSB |
| 10 | 999 26 701 301 513 881 141 421 | 0.90 LSB | 0.750 LSB | 0.750 LSB |

Every sample stays within the 2 LSB of the code rows, but sample 3 comes to 1.90 LSB, and most of
it is offset. Codes are whole numbers, so a shift and a rest of one code each can come from an
offset of less than half an LSB when the level's fraction is near a threshold. The comparator
offset sigma of the offset bench is 1.99 mV at the top node (30 samples), which is 0.92 LSB there,
so the spread of the shifts above is what that offset gives. The shift is an offset of the
converter, as seen at its output. Gain error under mismatch is not split out, because eight
levels with one-code steps cannot tell a gain error of a few tenths of an LSB from the offset.

The model's agreement is not recorded under mismatch. The model bench's block decks draw their
own mismatch, which is not the draw of the whole-circuit run, so their figures do not describe the
circuit whose codes they would be compared with.

### SNDR under mismatch and the MIM matching constant (DR21)

The model bench under mismatch takes each sample's bit weights, coefficients and offset from that
sample's own block decks, so its SNDR shows what the DAC's mismatch costs in linearity. The
project row sndr_mismatch holds it at 66 dB in each of 30 fixed-seed samples at typical.

The combined models that signoff uses scale each cap_mim_m3_1's area by a Gaussian draw times
sw_mm_cmim / sqrt(W L), with sw_mm_cmim = 4.7e-3 in continuous/models_global.spice. That is a
matching constant of 0.47 %um, or about 0.12 % for one 4 x 4 um unit. The kit's older ngspice
model set (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) writes the same
term with 0.01 x 2.8, which is 2.8 %um and about 0.7 % a unit. The figures in the datasheet and in
the sndr_mismatch row rest on the combined models' 0.47 %um.

`make mimmatch` repeats the row's run with 2.8 %um. Its bench (model_mim in
records/noosar_records.toml) calls benches/model.tcl with `--mim-matching 2.8`, which adds
`.param sw_mm_cmim = 0.028` after the corner's header in every block deck of that run. The option
first checks that the header's MIM model takes its mismatch from sw_mm_cmim, and fails otherwise.
No bench of the specification sets it. The seeds are those of the row's run, so sample n draws the
same numbers in both runs, scaled by 2.8 / 0.47 for the MIM units.

| Run | MIM matching | SNDR, least to greatest | Median | Samples under 66 dB | Plain SAR SNDR |
|---|---|---|---|---|---|
| sndr_mismatch row (`signoff sim signoff/noosar.toml model --corner typical --samples 30`) | 0.47 %um | 69.30 to 75.08 dB | 73.72 dB | 0 of 30 | 67.27 to 70.20 dB |
| `make mimmatch` (`signoff sim records/noosar_records.toml model_mim --corner typical --samples 30`) | 2.8 %um | 54.52 to 72.56 dB | 62.72 dB | 23 of 30 | 54.43 to 68.72 dB |

Both runs were made on the revision that adds the en pin and closes the bottom TGs half a cycle
after the top switches, and without mismatch the same bench gives 75.03 dB there (plain SAR
69.96 dB). With the combined models' 0.47 %um the SNR stays within 75.21 to 76.14 dB over the samples, so the spread of the SNDR is distortion
from the weights. With 2.8 %um the SNR still lies within 74.80 to 76.12 dB, while the
SNDR falls to a median of 62.72 dB and 23 of the 30 samples miss 66 dB. Sample 27 is the worst in
both runs (69.30 and 54.52 dB), because it draws the same numbers. Which of the two figures the
silicon follows is not settled here. With the older one, the array would need larger units or a
trim of its MSB weights to hold 66 dB in most samples.

## Overrange

`make overrange` converts, at typical, a level of +1.1 of full scale (1075.2 LSB) and then seven
in-range levels, and a level of -1.1 of full scale (-51.2 LSB) and then seven
(`signoff sim records/noosar_records.toml overrange_high overrange_low --corner typical`).

| Run | First code | Next code (its level) | Codes after that | topl range | top range | Timing faults |
|---|---|---|---|---|---|---|
| +1.1 of full scale | 1023 | 727 (700.45), 26.55 LSB high | within 0.85 LSB | 0.098 to 1.385 V | 0.04 to 1.77 V | 0 |
| -1.1 of full scale | 0 | 274 (300.85), 26.85 LSB low | within 0.70 LSB | 0.217 to 1.266 V | -0.07 to 1.77 V | 0 |

The codes clip at 1023 and 0. C_NS then holds about half of the 52 LSB residue, and the next
conversion carries it, a little over 26 LSB. That conversion's own residue cancels most of it,
because its decisions were taken on r + g V_NS, so the one after is back within 1 LSB. One
conversion is lost after an overrange, and the second after it is good. The model converts the
same sequences to within one code of the transistors (model_error_lsb 1 after +1.1 and 0 after
-1.1 of full scale). The plates reach -0.48 to 1.89 V, the
same short switching spikes as in range.
