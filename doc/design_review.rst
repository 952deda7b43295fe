Design review
=============

The plan was reviewed against the specification and the locked rows before design work, by reading only. Each finding below gave a change to the plan, and each change has a bench figure that shows it. A second review of the plan added case S1. Status is what the benches of this revision show, and names the run. The review of the first cut (F1 to F6), the review of the changes made for it (A1 and A2), the review of the later change to the trim array (A3) and the review of the change to the preamp's load (A4) follow.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - blocks rows
     - The standard PMOS threshold (about -1.17 V at ss and -40 C) takes the comparator pair out of saturation above a column of about 0.35 V, caps the buffer near 1.15 V with a standard mirror, starves a PMOS-input latch and puts the dark column near 0 V with a standard follower.
     - LVT PMOS for the preamp pair (well on its common source), the buffer mirror, the latch pair and the transmission gates. LVT NMOS follower.
     - offset bench: pair saturation margins at the reset and full-scale levels; offset row at slow_cold
     - fixed: at slow_cold the pair keeps 108 mV of saturation margin at a 0 V column and 779 mV at 0.65 V (offset bench, schematic). At tt and fast_hot a 0 V column takes it out of saturation, which is outside the required range
   * - R2
     - blocks rows
     - A PMOS-input StrongARM resets both outputs low. A NAND set-reset latch then forces DOUT high in every reset half period, so DOUT toggles below the crossing and the SAR reads it in a race.
     - NOR set-reset latch after the StrongARM.
     - channel bench (DOUT changes once on the ramp)
     - fixed: DOUT changes once on the ramp at tt, slow_cold and fast_hot (channel bench, schematic)
   * - R3
     - blocks rows
     - At slow_cold the two thresholds of a standard transmission gate add to more than 1.7 V, so FB and SH2 are off between about 0.87 and 1.2 V.
     - LVT transmission gates, wide and short.
     - buffer bench: SH2 settling error from both directions; ctia bench: FB resistance over OUT
     - fixed: FB resistance at most 5.0 kOhm and SH2 settling error at most 0.071 mV over the three corners (ctia and buffer benches, schematic)
   * - R4
     - blocks rows
     - A sign-only search leaves the residual anywhere in one LSB, and with the common-mode term it reaches 1.6 to 2.1 mV.
     - A rounding unit during the search, so the residual lies within half an LSB.
     - offset and offset_mismatch rows
     - fixed: residual at most 0.85 mV at the corners and 1.02 mV over 12 seeds at tt (offset bench, schematic)
   * - R5
     - degrades margin
     - With the diode loads in weak inversion the preamp gain is about 1.3, so the latch offset and noise reach the input four times larger.
     - NMOS bleed sinks carry most of each branch current, leaving the diodes near 1.5 uA.
     - offset bench: preamp gain
     - superseded by F1: the bleeds starved the diodes under mismatch and were removed. The diode plus cross-coupled load gives 3.28 at tt, 3.64 at slow_cold and 2.96 at fast_hot (offset bench, extracted comparator core), below 4, on the pending list as preamp_gain
   * - R6
     - blocks a row
     - While integrating, IN has no DC path but the 10 GOhm shunt, so an operating point leaves M1 off and a loop probe or .noise measures a dead stage.
     - The ctia and noise benches hold the operating point with a DC-only path and report the margins at three OUT levels with SH1 open and closed.
     - ctia and noise benches
     - fixed: phase margin 87 to 88 degrees at the three OUT levels with SH1 open and closed, at every corner (ctia bench), and the noise bench holds IN through a DC-only path
   * - R7
     - blocks a row at a crossing
     - With low capacitance Cint is 9.9 fF and OUT integrates for 2.2 us, so OUT and X pass their windows at 1.7 V.
     - VREF 0.40 V, SH1 one clock after FB, AZ at minimum length, OUT-to-X gain near 0.5.
     - inl bench: node margins
     - fixed: every node keeps its window at the three corners and the four crossings, the least margin 56.9 mV at the column at slow_cold (inl bench, extracted pixel with the LVT clamp, see F4)
   * - R8
     - degrades margin
     - The noise budget left out the input device flicker noise, the follower flicker noise, the detector shunt and leakage.
     - Every term is carried. The CDS transfer applies only to sources ahead of the SH1 sample.
     - noise bench: each term printed
     - fixed: every term printed. The CTIA term is 0.70 mV at tt, above its budget, and the total 0.69 to 0.92 mV at 85 C (noise bench, schematic estimate)
   * - R9
     - degrades margin
     - The pair transconductance moves 2 to 5 % between the reset and full-scale levels, so the post-trim offset at full scale grows with the pre-trim offset.
     - Long or cascoded tail, pair well on its common source.
     - offset_mismatch row at the full-scale level
     - fixed: the worst full-scale residual over 12 seeds at tt is 1.02 mV (offset bench, schematic)
   * - R10
     - degrades margin
     - Calibration clocks counted from VDD at 90 % hide the supply ramp.
     - Power-up is the start of a 0.3 us VDD ramp, and one wait clock precedes the search.
     - cal_clocks row
     - fixed: CAL_DONE rises 10.02 clocks after the start of the supply ramp at tt, slow_cold and fast_hot (offset bench, transistors with cal_sar in the loop, first-cut schematic)
   * - R11
     - minor
     - Two 100 fF MIM squares do not fit side by side in 15 um with the bottom-plate spacing.
     - 100 fF capacitors drawn as strips over both MIM layers.
     - pixel layout DRC
     - not built yet (the pixel layout is on the pending list)
   * - S1
     - blocks a row
     - One code step moves one unit from one load to the other, so it changes the load difference by two units. A half-size rounding unit on one load adds half a unit, a quarter LSB, and the residual then spans -0.25 to +0.75 LSB, up to 1.05 mV at the strongest corner (1.60 mV with the common-mode and noise terms).
     - The rounding unit is one full-size unit on the load that code increments take current from, so that it moves the decision by half an LSB towards DOUT high and the residual is centred on zero.
     - offset and offset_mismatch rows, and the project's own row offset_rounding, the same 12-seed run at fast_hot where the LSB is largest
     - fixed in the trim: one full-size unit on the ramp-side load during the search, residual at most 1.03 mV over 12 seeds at tt. The fast_hot row misses (13.0 mV) for another cause, the pair's saturation margin at the fast_hot reset level, and is on the pending list

Review of the first cut
-----------------------

The first transistor cut was reviewed after it landed, against the specification, with longer mismatch runs and the crossings run outside CI. Each finding was fixed at its cause, and the fix is covered by a printed figure or a row of the project's own configuration. The figures below are from the extracted pixel, comparator core and trim array unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - blocks rows
     - Each preamp diode kept only the difference of tail plus trim less the bleeds (about 0.8 uA of 6.6 uA a side at tt), so mirror mismatch moved the gain from 2.8 to 18.1 over 36 seeds at tt, and 10 of 12 seeds at fast_hot missed 1.5 mV with the pair 7 to 60 mV from leaving saturation.
     - Change A1 (reviewed, then resized) gave each side diode units that carry 52 % of the branch, with cross-coupled units for gain, but its gain still spread from seed to seed. Change A4 (reviewed) replaces it: each side is 21 units of nfet_01v8_lvt W 2.8 L 0.7 with their gates on CMG, the midpoint of two chains of six res_high_po_0p35 segments from the outputs, bypassed by 30 fF each. Every unit is a diode for the common mode and carries its whole branch, and the gain is set by the resistors. Tail 24 units (about 24 uA), pair W 16 L 1 in two fingers a side, trim bias sink nine times IB. Change A3 (reviewed) keeps the trim array's bit lines off the outputs. The latch's clocked tail was weakened (design notes), which removed most of the latch's offset at fast_hot.
     - offset bench figures gain_reset, gain_fs, margin_reset_mv, margin_fs_mv and settling_wrong; rows offset_rounding (12 seeds at fast_hot) and offset_mismatch_cold (12 seeds at slow_cold); rows preamp_gain and preamp_settling
     - fixed. On aaa7722 (offset bench, extracted, nominal): gain 7.03, 8.48 and 5.56 at tt, slow_cold and fast_hot, no wrong settling decision, pair margin 249, 316 and 185 mV at the reset level and at least 436 mV at full scale (5 kT/q as vdsat, an upper figure; the review of A4 found at least 116 mV with BSIM's vdsat on 12 seeds at fast_hot). Over 40 seeds a corner (``make offset-seeds`` with the LVT clamp, doc/offset_seeds.rst) the gain stays within 0.92 to 1.06 of nominal, every residual is at most 0.94 mV, and no seed reads a settling decision wrong. The rows offset_rounding and offset_mismatch_cold hold on their 12 seeds
   * - F2
     - blocks a row on yield
     - Trim units of 0.42 um x 1 um spread near 15 %, so the 31 to 32 step had a random part near 1.2 LSB, and 3 of 60 further seeds at tt missed 1.5 mV beside a major carry. The full-scale residual was never negative.
     - Units of pfet_01v8 0.42 um x 16 um (about 2 % spread, 0.15 LSB rms at the 31 to 32 step). The steering switches are PMOS cascodes (change A3), so each load sees one switch drain per bit at every code and no bit line's wiring. The one-sided residual was traced to the rounding unit acting at about 0.2 LSB with the first-cut load.
     - row trim_dnl of the trim array's configuration (12 seeds); ``make offset-seeds`` (40 seeds at each locked corner, recorded in doc/offset_seeds.rst)
     - fixed: worst step 0.29 LSB from the mean over 12 seeds (``signoff run signoff/trim_dac.toml``). Over 40 seeds a corner with the A4 load and the LVT clamp the worst residual is 0.59 mV at tt, 0.54 mV at slow_cold and 0.94 mV at fast_hot, and no seed misses (doc/offset_seeds.rst, ``make offset-seeds``). The trim span over the same seeds is at least 26.7 mV at tt, 26.6 mV at slow_cold and 30.5 mV at fast_hot, against 29.1 to 33.4 mV at the nominal corners, where the trim_span row judges it. The earlier 40-seed run, whose draws differ, reached 24.4 mV at slow_cold (seed 34), so the span on every part is not yet shown
   * - F3
     - degrades margin
     - Every bench fed the biases at full VDD from t = 0, so the comparator's bias was ready before the supply.
     - The offset and channel benches ramp every bias and reference with the supply. cal_sar waits five clocks after reset release, so the first decision is at 0.85 us, and the offset bench also watches the bit-0 line of the trim array.
     - offset bench figure bias_spare_clocks; row cal_clocks
     - fixed: 2.18, 1.92 and 2.40 clocks between the last bias settling and the first decision at tt, slow_cold and fast_hot, CAL_DONE at 14.02 clocks (offset bench on aaa7722, extracted). The bench watches the pair's source-gate voltage and CMG. On the earlier 40-seed run one slow_cold part (seed 38) decided 0.67 clocks before the pair settled, because the pixel's minimum nfet_01v8 clamp SH1 was left in weak inversion and X settled slowly after power-up. SH1 is now an nfet_01v8_lvt of the same size (design notes). Over the new 40 seeds a corner every seed keeps at least 1.86, 1.51 and 2.13 clocks at tt, slow_cold and fast_hot (``make offset-seeds``, doc/offset_seeds.rst, extracted)
   * - F4
     - degrades margin
     - C2 lost 30 to 40 mV when RSEL closed, the column kept 29 mV to its window at slow_cold and 2.3 mV at ff, 85 C, 1.7 V.
     - RSEL closes at clock 22, two clocks before SH2, so the buffer restores C2 after the follower takes its charge. Catt 106 fF and VCL 0.72 V fit the drawn pixel's range in the window.
     - inl bench margins; doc/crossings.rst
     - fixed: least column margin 56.9 mV at the three corners (slow_cold, ``signoff run signoff/pixel.toml``) and 57.2 mV at the four crossings (``make crossings``), extracted pixel with the LVT clamp. On the schematic pixel alone the top margin at ff, 85 C, 1.7 V would be -18 mV, so the window holds with the drawn pixel's integrating capacitance
   * - F5
     - degrades margin
     - The noise estimate was 0.92 mV at fast_hot, 85 C, and 73 % of the CTIA term came from the unfiltered bias chain of the current source.
     - Change A2 (reviewed): xm4's gate is sampled from BP by an nfet switch on RST, so the chain's noise is frozen with the sample and removed by the CDS. The held node is drawn away from every moving net.
     - noise bench, with read_e printed beside read_mv
     - fixed: 0.455, 0.419 and 0.494 mV, 115, 125 and 107 e- at tt, slow_cold and fast_hot at 85 C (noise bench in the CI run, extracted pixel, estimate); the 0.6 mV stretch row is met
   * - F6
     - rule
     - Only the inl bench had run at the crossings.
     - crossings/teapix_crossings.toml adds the four crossings outside signoff/, and ``make crossings`` runs every block's shortest bench there.
     - doc/crossings.rst
     - done: every block's shortest bench ran once at the four crossings on the drawn blocks with the LVT clamp, and every row holds there (least column margin 57.2 mV, INL at most 0.52 %, noise at most 0.49 mV and 123 e-, offset at most 0.20 mV, preamp gain at least 5.44, no wrong settling decision, channel ok = 1). Recorded in doc/crossings.rst (``make crossings``)

Review of the changes for F1 and F5
-----------------------------------

The changes A1 (preamp load) and A2 (sampled CTIA bias) were reviewed before they were built, by reading the specification and the amended plan and working cases at the worst corners with small decks of the kit's devices. The reviewed sizes of A1 were changed because of A1-1 and A1-2.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - A1-1
     - degrades margin
     - The 3:2 load of the amendment gives a gain of 2.0 to 2.4, not near 5, because the loads also carry the trim current and sit nearer weak inversion than the pair.
     - The ratio became 6:5 (diode share 55 %), and the tail and trim bias were raised together.
     - row preamp_gain: open, 2.96 to 3.64 against 4 (offset bench, extracted core)
   * - A1-2
     - degrades margin
     - Wide long loads give a 12 to 13.5 ns time constant, so a trim step has not settled when the latch decides 50 ns later.
     - Short load units of W 3 L 1, and a tail of 16 uA with the loads widened alike.
     - row preamp_settling: open, the settling test reads both decisions wrong (offset bench, extracted core)
   * - A1-3
     - minor
     - The output common mode at fast_hot is 0.41 V, not 0.3 V, so the pair keeps about 110 mV at a 0.28 V reset column and leaves saturation near a 0.17 V column.
     - Figures corrected. The fast_hot reset column is 0.29 V with VCL at 0.72 V.
     - offset bench margin_reset_mv: 128 mV at fast_hot, and at least 107 mV over 12 seeds there (CI run, extracted): met
   * - A2-1
     - blocks a row as written
     - With RST low the held gate has no DC path, so an operating point turns xm4 fully on and the ctia bench's loop probe would measure a dead stage.
     - The ctia and noise benches hold the held gate with a DC-only path from BP, by its flattened name on the schematic and on the extracted pixel. Every transient starts in RST.
     - ctia bench: 87.4 to 88.3 degrees at the three corners (schematic); noise bench on the extracted pixel: fixed
   * - A2-2
     - minor
     - The switch's injection raises xm4's current by 5 to 6 % when RST falls, which lifts OUT's starting level.
     - Carried in OUT's margin. No dummy switch was needed.
     - inl bench: OUT starts 13 to 19 mV higher and keeps at least 167 mV to its window (extracted pixel): fixed
   * - A2-3
     - minor
     - With its gate held, xm4's output conductance rises about eight times through its gate-drain capacitance.
     - Checked at the top of OUT's range.
     - inl and vref rows met at every corner and crossing (INL at most 0.54 %, shift at most 0.28 mV, extracted pixel): fixed

Review of the change for the preamp's settling
----------------------------------------------

The drawn core still missed the preamp's gain and settling rows after A1, because the trim array's bit lines hung on the preamp's outputs through switches in triode. Change A3 makes each steering switch a PMOS cascode with its gate at 0 V when it conducts, and removes the idle twin lines. It was reviewed before it was built, by reading the specification, the plan and the amendment and working cases at the three corners with small decks of the kit's devices: operating points and DC sweeps, code changes with the kit's buffers and a clocked latch, power-up with the supply and IB ramping, and an off switch's leakage. The review ran no mismatch seeds, no offset bench with cal_sar, no crossings and no extracted array. The preamp sizes given with the amendment (tail 20 units, pair W 24 L 1.5, loads of W 2 L 0.5 at 9:8) were changed after it as sizing, for the reasons in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - A3-1
     - degrades margin
     - At fast_hot on the reset column, the 32 to 31 code change kicks the bit-0 line from 0.847 V to 0.786 V through the switch gates, and it recovers through the bit-0 switch alone (about 1.4 uS) with a time constant near 19 ns. 48 ns later 0.14 mV is left at the input (0.10 mV at tt, 0.04 mV at slow_cold), with the first array's line wiring.
     - Each bit line now ends at its highest unit, so the lines of bits 0 and 1 are about half as long.
     - offset rows at every corner and on every seed, whose last decisions follow changes of bits 0 and 1
   * - A3-2
     - minor
     - Each bit line sits at its own switch's VSG, so bit 5's units get 0.437 V against bit 0's 0.603 V at slow_cold and carry 0.43 % less current. The 31 to 32 step is 0.924 LSB against 0.980 LSB with the NMOS switches.
     - None needed. The error is about 0.06 mV, far below half an LSB.
     - row trim_dnl: worst step 0.229 LSB from the mean over 12 seeds (``signoff run signoff/trim_dac.toml``, extracted array): met
   * - A3-3
     - minor
     - At power-up each bit line charges from its own units only. At slow_cold the bit-0 line is within 5 mV at 637 ns, and the offset bench did not watch any bit line.
     - The offset bench watches the bit-0 line too. Every code change kicks it, so its settling is judged against its mean at the first decision.
     - offset bench figures settled_bit0_line_us and bias_spare_clocks
   * - A3-4
     - minor
     - The amendment gave the unit current as 37 nA and bit 5's switch VSDsat as at most 0.07 V. They are 57, 68 and 56 nA at tt, slow_cold and fast_hot, and 0.16 to 0.17 V (with at least 0.63 V across the switch).
     - Figures corrected in the trim array's comments.
     - circuit/trim_dac.spice: fixed

Review of the change for the preamp's gain spread
-------------------------------------------------

Over 40 seeds a corner the load of A1 left the preamp's gain far from nominal on some seeds (F1). Change A4 takes the gates of every load unit from CMG, the midpoint of two res_high_po_0p35 chains from the outputs, so that each unit is a diode for the common mode and the gain is set by the resistors. It was reviewed before it was built, by reading the specification, the plan and the amendment, and working cases at the three corners with small decks of the kit's devices built from them: operating points and AC at the reset and full-scale levels, 12 mismatch seeds a corner with the search emulated by operating points, trim steps 50 ns before a decision, power-up with the supply and IB ramping, latch kickback, the resistor model against temperature and voltage, .noise, and a loop break at CMG. The review found no case that breaks a limit. It ran no extracted layout, no full latch, no cal_sar and no crossings. The latch's tail was resized after the review, for the reason in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - A4-1
     - note
     - res_high_po_0p35 makes no noise in .noise, because its resistances are expressions of its own voltage. At fast_hot the preamp's input-referred noise read 283 uV rms with the kit's segments and 293 uV with ideal ones.
     - None in this revision. No bench runs the comparator in .noise. A noise estimate of the comparator must stand an ideal resistor of the corner's value in for each chain and say so.
     - open as a note. The channel's read-noise estimate (noise bench) holds the pixel and the column only
   * - A4-2
     - note
     - The loads, the outputs and the resistors form a common-mode loop through CMG (loop gain 36). Its phase margin was 48.3 degrees at fast_hot on the review's deck, and 40.5 degrees with 100 fF of wiring a side.
     - A 30 fF cap_mim_m3_1 across each resistor chain (about 80 degrees on the review's deck).
     - core bench figure cm_rebound_pct: 0.06 % at fast_hot and 0 at tt and slow_cold on the drawn core, against 13.5 % without the capacitors (``signoff run signoff/comparator_core.toml`` on aaa7722, extracted): fixed
   * - A4-3
     - note
     - The review's pair margin at the fast_hot reset level (127 mV, with BSIM's vdsat of the pair finger) is 61 mV below the amendment's (188 mV, with 5 kT/q from node voltages, as the offset bench takes it). With the 24-unit tail the pair's vdsat lies well above 5 kT/q.
     - The offset bench's comment now says that its margins are upper figures. Against BSIM's vdsat the review's deck keeps 127 mV at fast_hot nominal and 116 mV on the worst of its 12 seeds, above the 100 mV that F1 asks.
     - the review's decks (margin at the trip point, 12 seeds a corner); offset bench figure margin_reset_mv as an upper figure: open as a note on the bench's definition
