Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in
hand. They worked concrete cases through it by hand and reported faults that they could show. A
second reading of the plan and a review of the first circuit as built followed. The table keeps
each fault with its failing case, its severity, the fix and the test or run in this repository that
covers it. Where nothing covers a fault yet, the row says so and names the part that will, and that
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Without a termination unit the array spans 1023 weights, so the code is half an LSB low at
       mid-scale and one LSB low at +0.95 of full scale. The first conversion after reset at
       +0.95 FS with a fraction near 0.1 came out 2.1 LSB low by hand.
     - blocks the code rows
     - A termination unit on topl samples the input and then goes to ground (P) or VREF (N). The
       bridge is 2 units against 62 on topl, exactly 1/32, and the ideal code is
       floor(512 + VIN / LSB).
     - adc bench, whose first level after reset is 998.10 (tests/cases/adc_levels.spice), with the
       error of every level printed by scripts/adc_post.tcl. Rows codes_typical and codes.
   * - DR2
     - topl sampled the input with only one unit to top and swung from -0.28 V to 2.05 V, which
       forward-biases its reset switch at 1.62 V and 125 C and loses 1 to 3 LSB.
     - blocks the supply and temperature range
     - A 30-unit ballast on topl with its bottom plate on vss, and an LVT transmission gate to VCM
       for the topl reset.
     - The adc bench prints topl_min_v and topl_max_v at every corner. The crossing run at ff,
       1.62 V, 125 C with levels near codes 31 and 992 (``make crossings``, doc/corners.md) gives
       0.60 LSB at worst with topl between 0.015 and 1.393 V.
   * - DR3
     - Standard-Vt share, clamp, clear and pull-up switches near 0.9 V are off at ss, 1.62 V,
       -40 C, so a would fall to about 0.02.
     - blocks the coefficient rows at slow
     - LVT devices for every switch near 0.9 V and every pull-up from VREF, T-switch gates of
       13 kohm or less at slow.
     - coefficients bench at slow in every sign-off run, with the half-cycle share pulse and the
       gate swing of kit buffers; comparator and adc benches at slow.
   * - DR4
     - The pole budget left out the T-switch's middle node and the share settling, so the pole could
       reach 0.045 to 0.065.
     - costs margin on the residual pole
     - Fit a and b from two shares, report the NTF zero as b and the pole as abs(b - g a), and keep
       the middle node small.
     - coefficients bench, which prints a, b, g, ntf_zero and residual_pole at every corner.
   * - DR5
     - A power run with the logic on transistors over three conversions would take about
       40 minutes, and a ramp-based offset search about 100 CPU minutes.
     - blocks the CI time aim
     - The power bench adds the analog supplies of a d_cosim run to a run of sar_ctrl alone with
       the recorded decisions replayed. The offset is a binary search inside one run.
     - benches/power.tcl and benches/offset.sp. The whole-circuit run and the CI wall time were
       measured (README, run times).
   * - DR6
     - Setting the SAR register at the share-off edge moves top by 0.53 V while the T-switch is
       still opening, which puts about 7 fC on C_NS.
     - costs margin
     - The final code is held through cycle 15 and the drivers turn off at its falling edge. The SAR
       register is set at cycle 0.
     - adc deck, which fails on a bottom plate that moves by more than 100 mV during a share or
       within half a cycle after it, and on a share that overlaps the top switches. The logic
       testbench (benches/logic_tb.sv) asserts all three charge rules, and the planted fault
       share_armed_early breaks one of them.
   * - DR7
     - valid was high only when the code changed, so a repeated code gave no strobe.
     - cosmetic
     - valid is high for one cycle after every conversion.
     - adc deck, which fails unless eight valid pulses come exactly 16 cycles apart.
   * - DR8
     - Several budget numbers were wrong (unit capacitance, MSB transition sigma, sharing kT/C
       shaped, comparator noise at fast, the logic's power line, the bias mirror ratio).
     - cosmetic
     - Corrected in the budgets.
     - Figures in the README come from sign-off runs. The noise figures wait for the model.
   * - DR9
     - The droop bench started C_NS at +0.5 LSB only, a state that never occurs.
     - cosmetic
     - Start at -0.5 LSB and at +0.5 LSB and print the worse.
     - droop bench, four lanes (both signs of C_NS, both signs of top).
   * - DR10
     - The 2 LSB code window is wider than the shaped quantizer's span. With the C_NS clear line
       inverted in adc_core the codes become floor(level) and every row still passes, because the
       coefficients bench brings its own share pulse.
     - a pass could hide the shaping
     - A shaping bench converts level pairs on adc_core at typical with ns_en high and low, where
       shaped and unshaped codes differ, and counts the codes unlike the expected ones. With a near
       0.5 the three margins of a pair add up to about 0.6 LSB, so the worst is 0.18 LSB by the
       loop's equations and 0.176 LSB as measured at the latch at typical.
     - shaping bench and its project row (code_misses at most 0), with the planted fault
       ns_clear_inverted, which gives three misses. The adc deck prints the gain of each share and
       a fit over all eight, held to 0.45 to 0.55 at every corner by the project row share_gain
       (0.500 at typical, 0.499 at slow, 0.483 at fast, schematic, ``signoff sim`` of the adc
       bench at each corner).
   * - DR11
     - The tone of the SNDR run was open. A 1 fF error on the MSB gives about 64 dB with a 1 kHz
       tone but 75 dB with a 20 kHz tone, whose harmonics fall above the band.
     - a pass could hide distortion
     - A coherent bin near 1 kHz, and every bin up to 25 kHz except DC and the fundamental counts.
     - model bench (benches/model.tcl), 8192 conversions on bin 17 (1037.6 Hz) at 500 kS/s, bins
       1 to 409 in band, rectangular window (scripts/spectrum.tcl and its tests).
   * - DR12
     - A search with alterparam and reset could draw a new comparator at every step, shrinking the
       measured sigma by a third.
     - checked, held for this tool
     - signoff keeps one sample's draw across alterparam and reset. The offset bench repeats its
       last trial after a reset and fails when the decision differs.
     - offset bench. With the repeated trial forced to the other side of the search, both runs of
       a two-sample check failed as they should, and the unchanged bench passed three samples.
   * - DR13
     - No configuration of kind analog judged the drawn array, so a swapped bottom plate or a dummy
       shorted to top would pass while the benches kept the schematic.
     - blocks the extracted rows
     - signoff/cdac_array.toml of kind analog with DRC, LVS and its locked row, the layout key in
       noosar.toml, and a planted layout fault.
     - signoff/cdac_array.toml, which holds layout/cdac_array.tcl to the kit's DRC, to LVS against
       cells/cdac_array.spice and to ntf_zero of the extracted array alone (benches/array.sp). The
       planted fault msb_unit_on_bit8 moves one MSB unit to bit 8 and fails LVS. signoff/noosar.toml
       gives the array its layout, so every bench simulates the extraction.
   * - DR14
     - The adc deck prints timing_faults and plate_move_v but no row holds them, and the plate
       window ends on the drivers' release edge. The third charge rule is not checked on
       transistors.
     - a pass could hide a timing fault
     - A project row holds timing_faults to 0, the window ends before the release, and the third
       rule is checked.
     - adc deck and the project row timing_faults (at most 0 at every corner). The plate window
       now ends 7.5 ns before the drivers' release, and the largest plate move in it was 21 mV at
       typical, 7 mV at slow and 35 mV at fast (schematic). The logic testbench will assert the
       same rules (``noosar:spec:logic_bench``).
   * - DR15
     - Benches take the top-node attenuation as 32/34, where whole-circuit runs show 0.90 at
       typical and 0.86 at fast.
     - cosmetic, 5 to 10 %
     - Take VREF and the array's attenuation at the corner.
     - comparator and droop benches, which measure the attenuation with an AC run on a lane of
       the array, sampler, ns_switch and comparator held off (benches/top_lsb.spice) and set the
       half-LSB input and the droop's LSB from it and VREF. The lane gave 0.934 at -40 C and
       0.911 at 125 C at typical, and 0.896 at fast (schematic array).
   * - DR16
     - g comes from two tail mirrors and two input pairs that mismatch independently, and the pole
       was measured without mismatch.
     - unmeasured margin
     - The coefficients bench over 30 fixed-seed samples at typical, as a project row.
     - project row residual_pole_mismatch, 30 fixed-seed samples of the coefficients bench at
       typical. On the schematic array the pole ranged from 0.006 to 0.028, with a from 0.493 to
       0.500 (sigma 0.0014), b from 0.498 to 0.524 (sigma 0.006) and g from 0.992 to 1.010
       (sigma 0.005).
   * - DR17
     - With ns_en low the clear switch (about 25 kohm at slow on 1.3 pF) leaves part of the preamp's
       drain kick on C_NS when the latch fires, so plain-SAR mode can lose a code at a major carry.
     - costs margin with shaping off
     - The clear switch is four times wider (tau on C_NS near 11 ns at slow instead of 38 ns). The
       measured kick was 1.7 mV differential at its peak, and the preamp's own recovery left only
       about 0.02 LSB, so the switch was the cause (doc/failures.md).
     - plainsar bench and its project row (code_misses at most 0 at every corner): eight levels
       0.1 LSB from the major carries with ns_en low. Before the fix it gave 4 misses at slow,
       after it none at typical, slow and fast, on the schematic array and again on the extracted one
       once its MSB strays were balanced (doc/failures.md, LSB half light in the extracted array).
   * - DR18
     - At ff, 1.62 V, 125 C a top node near 1.42 V in the MSB trial has only 0.2 V of off-drive on
       the top reset and the outer T-switch PMOS, which leak about 36 nA together and take near one
       LSB off top a cycle. The adc bench converted 998.10 to 996 and 25.70 to 27.
     - blocks the supply and temperature range
     - Longer channels: the top reset is W 2 L 1 and the outer T-switch PMOS W 8 L 0.7 (12.5 kohm
       at slow), which leak 0.16 and 0.48 nA (doc/failures.md).
     - adc bench at fast with vdd at 1.62 V, which gives the typical codes with 0.70 LSB at worst,
       held by the project row codes_hot_low_supply, and the coefficients bench at every corner
       for the slower share (residual pole 0.014 at slow).
   * - DR19
     - In a fresh clone ``make sim`` stopped at once, because the adc bench simulates the drawn
       array and sim built only the logic. After a full build it printed about 90 figures.
     - blocks the README's main command
     - ``make sim`` builds the logic, the model and the layout and ends with a table of level,
       code and error for the eight conversions and the worst error (scripts/sim_table.tcl).
     - ``.ci/run`` runs ``make sim`` on its clean checkout before ``make test``; the table's
       reader has its own tests (tests/test_sim_table.tcl).
   * - DR20
     - The sndr row is held on the extracted weights without mismatch. Over 30 fixed-seed samples
       at typical the model gives 69.3 to 75.0 dB, and nothing held that spread.
     - unmeasured margin on the headline figure
     - A project row on the model's SNDR in each of 30 samples, where each sample's array bench
       gives that sample's weights.
     - project row sndr_mismatch (at least 66 dB in each of 30 samples at typical). The model
       bench gave 69.30 to 75.08 dB, plain SAR 67.27 to 70.20 dB.
   * - DR21
     - The combined models that signoff uses give the MIM unit 0.47 %um of mismatch, the kit's
       older model set 2.8 %um. With the older figure about half the samples could fall under
       66 dB.
     - a risk to state
     - A record outside CI with the MIM matching scaled to 2.8 %um, and the datasheet says which
       figure the mismatch results rest on.
     - ``make mimmatch`` (records/noosar_records.toml, benches/model.tcl --mim-matching 2.8), in
       doc/corners.md: 54.52 to 72.56 dB over the same 30 samples, 23 of them under 66 dB.
   * - DR22
     - rst_n was released straight into the flops, so a release inside a recovery window could
       leave the counter and the SAR register apart, and en adds a second asynchronous pin. With a
       synchroniser the first conversion moves by two cycles and the benches that read codes at
       fixed times read the conversion before.
     - blocks every whole-circuit row once a synchroniser is added
     - Two-flop synchronisers on rst_n and en, asserting at once and releasing on a clock edge.
       Every whole-circuit bench finds each conversion from smp_top and reads each code at its
       valid pulse.
     - logic bench (rst_n and en released at seven phases each, two inside the setup window,
       latency of three edges checked), planted fault reset_sync_without_en; adc, shaping,
       plainsar, power and wakeup benches, which were also run with reset released at 566 ns
       (same codes, no timing fault).
   * - DR23
     - With en low and the clock running, the en synchroniser, the clock gate and the rst_n
       synchroniser would keep toggling, about 1.5 uW against a 1 uW target.
     - blocks the standby row
     - A kit and2 of clk and the raw en clocks both synchronisers and the kit clock gate, and every
       other flop sits behind the gate. The rst_n synchroniser runs on the and2's clock beside the
       en synchroniser rather than behind the gate, so that both synchronisers release on the
       same edge. With en low nothing behind the and2 sees a clock.
     - standby bench and its project row (at most 1 uW at typical): 0.197 uW, of which sar_ctrl
       on the kit's cells takes 0.186 uW. The logic bench checks that no edge passes the and2
       while en is low.
   * - DR24
     - Top switches and bottom TGs closed on one edge. The plates swung with a 3 ns time constant
       and the top reset needs 16 ns at slow, so top followed a full-scale plate step: 2.38 V at
       fast (vdd 1.98 V) and 1.94 V at slow (vdd 1.62 V), 0.4 V of forward bias on the top
       reset's drain. The codes did not move.
     - costs reliability margin
     - The bottom TGs close and open half a cycle after the top switches, so top holds VREF when
       the plates swing, and series poly on the three largest MSB plates (b9, b8, b7) slows them to
       a time constant near 7 ns. A slower TG gate drive was tried first and moved plain-SAR codes
       at slow (doc/failures.md). Reset and power-down keep the sampler tracking.
     - project row top_range (adc.top_beyond_rails_v at most 0.3 V at every corner): 0, 0.166 and
       0.096 V at typical, slow and fast, 0.136 V at fast with 1.62 V. The adc bench prints the
       plates' range beside it (-0.52 to 1.84 V over the corners, a driven node).
   * - DR25
     - The T-switch's middle node was budgeted at 5 fF a side, while the schematic's junctions and
       overlaps already give 4.4 to 5.5 fF, and mid joins p+ and n+ diffusions.
     - cosmetic
     - Budget 7 fF a side (m = 0.003) and print m from the coefficients fit.
     - The coefficients bench prints mid_share = 1 - a - b from its fit (-0.0034 at typical on the
       schematic switch, so charge injection and coupling outweigh the middle node there). It also
       prints the capacitance of each middle node from an AC current into it with share low
       (mid_p_ff and mid_n_ff). On the drawn and extracted ns_switch that is 6.43 fF a side at
       typical against 5.32 fF on the schematic (``signoff sim signoff/noosar.toml coefficients
       --corner typical --samples 0``), and 6.96 fF at fast, after the layout came down from 7.80 fF (doc/failures.md).
   * - DR26
     - The array's eleven plate nets a side leave its outer column as metal1 collectors 0.52 um
       apart on the edge where top leaves on metal5, so a plate, a dac or db line or top's route to
       the sampler can couple to top. At fast 0.2 fF from d6 and db6 to their own top shifts bit 6
       by 0.35 LSB and takes the SNDR near 65.8 dB, while every row passes, because the model's
       weights came from the array alone.
     - a pass could hide a loss of SNDR
     - top runs on metal5 over a metal4 plane on vss inside the sampler, with a budget of 0.05 fF
       from every net that moves with the code. The model takes its weights from a bench that steps
       each driver's input on the extracted sampler, drivers and array (benches/weights.sp), with
       the array bench's weights printed beside them. The comparator is left off top in that bench,
       because its input capacitance varies with the residue (doc/failures.md).
     - sampling bench (project row plate_to_top): 0.014 fF at worst, from bpt. Model bench: every
       stepped weight within 0.011 LSB of the array bench's at the three corners (``signoff run
       signoff/noosar.toml``). The macro's weights row is not built yet (signoff/pending,
       adc_core_macro).
   * - DR27
     - The locked rows of the drawn sampler (ntf_zero) and drivers (codes) repeat runs of
       noosar.toml and see none of what those blocks set: injection balance, tracking and plate
       settling.
     - a row that cannot fail
     - Each configuration adds a short bench with project rows. signoff/sampler.toml: the
       differential top after sampling 0 V within 0.25 LSB at every corner, a full-scale step
       tracked to 0.1 LSB at slow, and the P and N couplings to top (benches/sampling.sp).
       signoff/cdac_driver.toml: top within 0.1 LSB of its final value 31 ns after the bit 9, 7 and
       6 trials at slow (benches/settling.sp).
     - sampling: 0.057, 0.070 and 0.068 LSB at typical, slow and fast, tracking 0.0024 LSB at slow,
       smp_top_b to top 0.2265 fF on each side. settling: 0.012 LSB at slow, after the driver
       pull-ups were doubled (doc/failures.md). Both configurations end in SIGNOFF PASS, with their
       planted layout faults caught by LVS.
   * - DR29
     - The whole-circuit mismatch record, remade on the four drawn leaves, gives 2.10 LSB in 2 of
       10 samples, mostly comparator offset, while doc/corners.md still showed 1.90 LSB from the
       schematic comparator.
     - a risk to state
     - Remake every record on the drawn core, and give the offset error at the input in the
       datasheet. An offset self-calibration follows the macro.
     - The datasheet gives the offset error: 2.04 mV sigma at top over the attenuation of 0.915 is
       2.23 mV at the input, 6.7 mV or 2.9 LSB at 3 sigma. The records of doc/corners.md have not
       been remade on the six drawn leaves yet; doc/corners.md says so.
   * - DR30
     - Standby at typical is 0.197 uW, of which 0.186 uW is the logic's clock buffer and the and2's
       input toggling at 8 MHz. The plan expected about 5 nW.
     - cosmetic
     - The standby bench also prints the figure with the clock held low.
     - standby bench: 0.197 uW with the clock running and 0.0149 uW with it held low at typical
       (``signoff sim signoff/noosar.toml standby --corner typical``).
   * - DR31
     - en rising while clk is high lets the and2's runt start the first conversion on the second
       edge, not the documented third.
     - a risk to state
     - README and datasheet state it.
     - logic bench, counting the runt as an edge.
