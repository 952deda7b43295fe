Design review
=============

The plan was reviewed against the specification and the locked rows before design work, by reading only. Each finding below gave a change to the plan, and each change has a bench figure that shows it. A second review of the plan added case S1. Status is what the benches of this revision show, and names the run. The review of the first cut (F1 to F6), the review of the changes made for it (A1 and A2), the review of the later change to the trim array (A3), the review of the change to the preamp's load (A4), the review of the drawn core (G1 to G8) and the review of the clock gate of cal_sar (C1) follow.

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
     - fixed: FB resistance at most 5.04 kOhm (slow_cold) and SH2 settling error at most 0.001 mV over the three corners with the four-clock sample of G1 (ctia and buffer benches in the CI run on d9accfa, schematic). The two-clock sample before G1 left 1.13 to 1.83 mV after the step down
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
     - superseded by F1 and A4: the bleeds starved the diodes under mismatch and were removed, and the resistor-set load of A4 gives 6.98, 8.42 and 5.52 at the reset level at tt, slow_cold and fast_hot (row preamp_gain met, offset bench in the CI run on d9accfa, extracted comparator core)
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
     - fixed at the three corners: every node keeps its window, the least margin 54.0 mV at the column at slow_cold (inl bench in the CI run on d9accfa, extracted pixel and column). At the crossing ff_hot_1v7 the full-scale column comes 48.5 mV below the window's top (``make crossings``, see F4)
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
     - fixed: the 100 fF capacitors are strips on both MIM layers, stacked in pairs, and the pixel passes DRC and LVS (``signoff run signoff/pixel.toml`` in the CI run on d9accfa). The pixel is 1465.5 um2, about 53 um x 27.6 um, so the 15 um pitch is not reached (area reported only)
   * - S1
     - blocks a row
     - One code step moves one unit from one load to the other, so it changes the load difference by two units. A half-size rounding unit on one load adds half a unit, a quarter LSB, and the residual then spans -0.25 to +0.75 LSB, up to 1.05 mV at the strongest corner (1.60 mV with the common-mode and noise terms).
     - The rounding unit is one full-size unit on the load that code increments take current from, so that it moves the decision by half an LSB towards DOUT high and the residual is centred on zero.
     - offset and offset_mismatch rows, and the project's own row offset_rounding, the same 12-seed run at fast_hot where the LSB is largest
     - fixed: one full-size unit on the ramp-side load during the search. The residual is at most 0.51 mV over 12 seeds at tt and 1.02 mV over 12 seeds at fast_hot (rows offset_mismatch and offset_rounding met, CI run on d9accfa), and at most 1.23 mV over 40 seeds at fast_hot, where the LSB is 1.34 mV (``make offset-seeds``). The fast_hot miss of the first cut came from the pair's saturation margin and was fixed by F1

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
     - fixed. On aaa7722 (offset bench, extracted, nominal): gain 7.03, 8.48 and 5.56 at tt, slow_cold and fast_hot, no wrong settling decision, pair margin 249, 316 and 185 mV at the reset level and at least 436 mV at full scale (5 kT/q as vdsat, an upper figure; the review of A4 found at least 116 mV with BSIM's vdsat on 12 seeds at fast_hot). Over 40 seeds at each locked corner and at the trim span's worst point (``make offset-seeds`` on d9accfa, doc/offset_seeds.rst) the gain stays within 0.947 to 1.077 of nominal, every residual is at most 1.23 mV, and no seed reads a settling decision wrong. The rows offset_rounding and offset_mismatch_cold hold on their 12 seeds (1.02 and 0.55 mV, CI run on d9accfa)
   * - F2
     - blocks a row on yield
     - Trim units of 0.42 um x 1 um spread near 15 %, so the 31 to 32 step had a random part near 1.2 LSB, and 3 of 60 further seeds at tt missed 1.5 mV beside a major carry. The full-scale residual was never negative.
     - Units of pfet_01v8 0.42 um x 16 um (about 2 % spread, 0.15 LSB rms at the 31 to 32 step). The steering switches are PMOS cascodes (change A3), so each load sees one switch drain per bit at every code and no bit line's wiring. The one-sided residual was traced to the rounding unit acting at about 0.2 LSB with the first-cut load.
     - row trim_dnl of the trim array's configuration (12 seeds); ``make offset-seeds`` (40 seeds at each locked corner, recorded in doc/offset_seeds.rst)
     - fixed: worst step 0.36 LSB from the mean over 12 seeds at the channel's unit current (``signoff run signoff/trim_dac.toml`` in the CI run on d9accfa, G5). Over 40 seeds a corner with 32 trim diodes (G3) the worst residual is 0.66 mV at tt, 0.62 mV at slow_cold, 1.23 mV at fast_hot and 0.56 mV at the trim span's worst point, and no seed misses. The trim span over the same seeds is at least 32.07, 30.59, 36.88 and 25.74 mV (``make offset-seeds`` on d9accfa, doc/offset_seeds.rst)
   * - F3
     - degrades margin
     - Every bench fed the biases at full VDD from t = 0, so the comparator's bias was ready before the supply.
     - The offset and channel benches ramp every bias and reference with the supply. cal_sar waits five clocks after reset release, so the first decision is at 0.85 us, and the offset bench also watches the bit-0 line of the trim array.
     - offset bench figure bias_spare_clocks; row cal_clocks
     - fixed: 1.96, 1.70 and 2.17 clocks between the last bias settling and the first decision at tt, slow_cold and fast_hot, CAL_DONE at 14.02 clocks (offset bench in the CI run on d9accfa, extracted). The bench watches the pair's source-gate voltage and CMG. An earlier slow_cold part decided 0.67 clocks before the pair settled, because the pixel's minimum nfet_01v8 clamp SH1 was left in weak inversion and X settled slowly after power-up. SH1 is now an nfet_01v8_lvt of the same size (design notes). Over 40 seeds at each locked corner and at the trim span's worst point every seed keeps at least 1.64, 1.30, 1.90 and 1.80 clocks (``make offset-seeds`` on d9accfa, doc/offset_seeds.rst, extracted)
   * - F4
     - degrades margin
     - C2 lost 30 to 40 mV when RSEL closed, the column kept 29 mV to its window at slow_cold and 2.3 mV at ff, 85 C, 1.7 V.
     - RSEL closes at clock 22, at first two clocks before SH2 and since G1 together with it, so the buffer restores C2 after the follower takes its charge. Catt 106 fF and VCL 0.72 V fit the drawn pixel's range in the window.
     - inl bench margins; doc/crossings.rst
     - met at the three corners and four of the five crossings, missed at one: the least column margin is 54.0 mV at slow_cold (inl bench in the CI run on d9accfa) and 53.2 mV at the crossings that pass, but at ff_hot_1v7 the full-scale column comes 48.5 mV below the window's top (``make crossings`` on d9accfa). The shield of G1 raised the column gain by about 13 %. The top is taken at VDD - 1.05 V from the pair's threshold at -40 C, and the pair keeps 482 mV of saturation margin at that full-scale column (offset bench, upper figure), so no row is missed. Open: a larger Catt would restore 50 mV at some cost in electrons
   * - F5
     - degrades margin
     - The noise estimate was 0.92 mV at fast_hot, 85 C, and 73 % of the CTIA term came from the unfiltered bias chain of the current source.
     - Change A2 (reviewed): xm4's gate is sampled from BP by an nfet switch on RST, so the chain's noise is frozen with the sample and removed by the CDS. The held node is drawn away from every moving net.
     - noise bench, with read_e printed beside read_mv
     - fixed: 0.510, 0.467 and 0.559 mV, 110, 120 and 99 e- at tt, slow_cold and fast_hot at 85 C (high end of the bracket of G8, noise bench in the CI run on d9accfa, extracted pixel, estimate); the 0.6 mV stretch row is met
   * - F6
     - rule
     - Only the inl bench had run at the crossings.
     - crossings/teapix_crossings.toml adds the four crossings outside signoff/, and ``make crossings`` runs every block's shortest bench there.
     - doc/crossings.rst
     - done: every block's shortest bench ran once at the five crossings, the fifth being the trim span's worst point (G3), with every block drawn. Every row holds there (INL at most 0.63 %, noise at most 0.556 mV and 119 e-, frame memory at most 0.30 mV, offset at most 0.28 mV, span at least 30.0 mV, preamp gain at least 5.39, no wrong settling decision, channel ok = 1) except the tt-only power row, and the column margin misses F4's 50 mV at ff_hot_1v7 (48.5 mV). Recorded in doc/crossings.rst (``make crossings`` on d9accfa)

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
     - superseded by A4: row preamp_gain met, 5.52 at fast_hot and more elsewhere (offset bench in the CI run on d9accfa, extracted core)
   * - A1-2
     - degrades margin
     - Wide long loads give a 12 to 13.5 ns time constant, so a trim step has not settled when the latch decides 50 ns later.
     - Short load units of W 3 L 1, and a tail of 16 uA with the loads widened alike.
     - superseded by A3 and A4: row preamp_settling met, no decision wrong at the three corners (CI run on d9accfa) and on every one of the 40 seeds a corner (``make offset-seeds``)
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

Review of the drawn core
------------------------

The drawn core was reviewed on revision 9dab3b7, with CI on a clean clone, the netlists, layout scripts, benches and the channel's waveforms read, the extracted pixel read for couplings between its nets, 64 mismatch seeds of the offset bench that no project run uses and three supply and temperature points inside the specification that the crossings did not cover. Each finding was fixed at its cause, with no limit eased. None of them changed a block's topology: G1 and G2 are layout and frame timing, G3 a device count, G6 layout. The figures below are from the extracted pixel, column source, comparator core, trim array and interface unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - G1
     - blocks a row in use
     - HOLD coupled to IN by 1.15 fF, so HOLD's jump when SH2 closed put charge on the integrator's virtual ground, and the 200 ns sample left C2 short of its level after a step. A dark frame after a full-scale frame read 9.1 mV high at fast_hot, and no bench sampled a frame after a different one.
     - IN on metal4 between VSS walls over a VSS floor, HOLD on the top track (IN to HOLD 0.026 fF). SH2 closes with RSEL at clock 22 and opens at clock 26, so C2 settles within a 400 ns sample and keeps one frame while the next integrates. The memory bench runs two frames in one transient.
     - memory bench, row frame_memory (at most 0.5 mV at every corner, the project's own)
     - fixed: the memory bench reads at most 0.23, 0.08 and 0.12 mV at tt, slow_cold and fast_hot (row frame_memory in the CI run on a clean clone of d9accfa, extracted pixel and column) and at most 0.30 mV at the five crossings (``make crossings``), against 6.0 to 8.9 mV on the first drawing. The sample's settling error is 0.001 mV at every corner and crossing (buffer bench, schematic buffer with its SH2 and C2). The memory bench runs nominal parts only, with no mismatch seeds
   * - G2
     - degrades margin
     - HOLD coupled to X, Y and OUT by about 5 fF (the held column of a 3.0 nA frame moved 3.5 to 7.9 mV at the next reset), and RST to IN by 0.96 fF (OUT started about 150 mV above the schematic's start).
     - The same shielding pass: RST to IN 0.081 fF, HOLD to X, Y and OUT 0.36, 1.30 and 0.67 fF.
     - channel bench: held_move_mv; inl bench: out_start_mv
     - improved, no row: the held column of a 3.0 nA frame moves 2.7, 3.1 and 2.1 mV at the next reset at tt, slow_cold and fast_hot (held_move_mv, CI run) and 1.4 to 3.8 mV at the crossings. OUT starts 96, 83 and 114 mV above VREF at the three corners (out_start_mv, CI run), against about 150 mV above the schematic's start before. The move is largest for a dark frame and is not proportional to the signal (design notes)
   * - G3
     - blocks a row at a point inside the specification
     - The span was 23.9 mV at a point inside the specification's ranges that the crossings did not cover, and 24.4 mV on one earlier seed at slow_cold.
     - The worst point, found by a DC scan of the pair's gm against the unit current, is ff, 1.7 V, -40 C (ff_cold_1v7_high_rc, added to the crossings). The trim array has 32 diodes instead of 40, which raises the unit current by a quarter with no more bias current.
     - trim_span at every corner and crossing; the least span of the 40-seed runs in doc/offset_seeds.rst
     - fixed: the nominal span is 36.3, 34.7 and 41.7 mV at tt, slow_cold and fast_hot (row trim_span, CI run) and 30.0 mV at the worst point (``make crossings``). Over 40 seeds a corner the least span is 32.07, 30.59, 36.88 and 25.74 mV at tt, slow_cold, fast_hot and the worst point, all on seed 8, with no seed under 25 mV, and the worst residual is 0.66, 0.62, 1.23 and 0.56 mV (``make offset-seeds``, doc/offset_seeds.rst). The margin at the worst point on seed 8 is 0.74 mV
   * - G4
     - degrades margin
     - A seed outside the project's 40 kept only 0.87 clocks between the pair's settling and the first decision at slow_cold, the signature of the slow clamp on X.
     - SH1 is an nfet_01v8_lvt of the same size (design notes, the clamp).
     - 40-seed run at slow_cold: bias_spare_clocks on every seed
     - fixed: over 40 seeds a corner every seed keeps at least 1.64, 1.30, 1.90 and 1.80 clocks at tt, slow_cold, fast_hot and the worst point (bias_spare_clocks, ``make offset-seeds``, doc/offset_seeds.rst)
   * - G5
     - minor
     - The trim bench sank six times IB against nine in the preamp, and the statuses of R3, R5, R11, S1, A1-1 and A1-2 no longer held.
     - The trim bench sinks nine times IB from eighteen units, the xd1 comment is corrected, and the statuses above are restated.
     - trim bench (row trim_dnl); buffer bench (sh2_settle_mv); this table
     - fixed: the trim bench's unit current is 70.1, 80.7 and 70.1 nA at tt, slow_cold and fast_hot, and trim_dnl is at most 0.36 LSB over 12 seeds at tt (``signoff run signoff/trim_dac.toml`` in the CI run). R3, R5, R11, S1, A1-1 and A1-2 are restated from the CI run on d9accfa
   * - G6
     - rule
     - The column source and the logic interface stayed schematic with estimated wire loads, so signoff's table read every row of the channel as met on the schematic.
     - The column mirror is drawn as one row of five W 8 L 2 units (diode between the outputs, a dummy at each end), the interface as one row of the kit's inv_1 and buf_2 cells with taps, each with its configuration of kind analog (rows column_droop and sar_io_delay). Their wire loads are gone, and the kit inverters that load DOUT and CAL_DONE are listed cells extracted from the kit's layouts.
     - signoff's table of signoff/teapix.toml; ``signoff run signoff/column.toml`` and ``signoff/sar_io.toml``
     - fixed: signoff's table of signoff/teapix.toml names extracted netlists for every row but ctia_pm and buffer_pm, the loop probes on the CTIA and buffer schematics (CI run on d9accfa). column_droop is at most 11.9 % against 15 % and sar_io_delay at most 0.20 ns against 1 ns, and both blocks pass DRC and LVS (SIGNOFF PASS on their configurations in the same run). The column source's share of the INL at slow_cold is about a quarter of a percent (design notes)
   * - G7
     - rule
     - ``make channel-plot`` stopped on a fresh clone, because it built the logic but not the layouts.
     - The target depends on the layouts. A layout script that stops now also leaves no GDS behind, so make fails instead of keeping an old one.
     - the README's commands on a fresh clone
     - fixed: ``make channel-plot`` ran by itself on a fresh clone of 55e47dc with an empty HOME (exit 0 in 4 min 7 s). Of the README's other commands, ``make layout`` and ``make test`` ran in the CI run on a clean clone of 55e47dc, and ``make crossings`` and ``make offset-seeds`` ran in the working tree on d9accfa, not on a fresh clone
   * - G8
     - minor
     - The noise bench weighted HOLD's spectrum with the CDS transfer though the first sample is frozen on X, read the follower with SH2 closed, counted C2's leakage shot noise twice, took the conversion gain at OUT = 0.45 V, and xbs's comment said that the bias chain stays out of the frame.
     - The terms ahead of the SH1 sample are bracketed between HOLD's and X's spectra and the row takes the high end, the follower is read with HOLD floating, the leakage term is q I T / C^2, OUT's level and the conversion gain come from a transient of a dark frame, and the comment says that CN and CP still carry the chain's noise. CN and CP were not quieted.
     - noise bench: read_low_mv and read_mv, each term, conversion_uv_per_e
     - fixed: the estimate is 0.482 to 0.510, 0.440 to 0.467 and 0.532 to 0.559 mV at tt, slow_cold and fast_hot at 85 C, 110, 120 and 99 e- at the high end (noise bench, CI run, extracted pixel), and at most 0.556 mV at the crossings. The stretch row (0.6 mV) holds at the high end. The column gain rose with the shield round IN, so the figures in mV rose and those in electrons fell (design notes)

Review of the clock gate of cal_sar
-----------------------------------

The stock flow put cal_sar's power at tt after calibration at 10.41 uW (flow bench on f73ccbc), 5.65 uW in its 14 registers and 4.76 uW in their clock tree, all of it clocking registers that no longer change. With the 107.27 uW of the channel bench, in which the logic's own power is not simulated, the channel took 117.7 uW against 110 uW. Change C1 stops the registers' clock after CAL_DONE: a latch, transparent while CLK is low, holds the inverse of CAL_DONE, and an AND gate passes CLK while it is high. rst_n clears CAL_DONE asynchronously, so the gate opens again in the next low half period. It was reviewed before it was built, by reading the specification, the plan and the amendment and working cases on scratch clones: a side-by-side Icarus run of the gated and ungated RTL through power-up with unknown inputs, reset release, CAL_DONE, resets during the search in either clock half, rst_n falling with the gate closed and a second power-up (156 gated edges, no runt, late or missing edge, no output differing from the ungated RTL); the flow bench with timing reports through the latch and the AND at both corners; the channel bench at tt, whose waveform file was byte-identical to the ungated RTL's; the offset bench at tt with its 12 seeds (every row met, code 31 as in the channel bench, with no run of the ungated RTL on the same revision to compare); and the logic bench against two faulty copies of the gate. It ran no gate-level simulation with delays, no channel or offset bench at the other corners and no whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1-1
     - blocks a row
     - With the latch and the AND written in the RTL, the tree builder balanced the latch against the registers behind the AND and put seven clock buffers ahead of the gate, which toggle at every clock. The flow bench read 7.41 uW after calibration (0.95 to 1.07 uW in each buffer), so the channel would still take 114.7 uW.
     - cal_sar instantiates the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, with GATE at the inverse of CAL_DONE. Icarus takes the cell from the kit's own functional models, read as libraries.
     - flow bench, power_uw; channel bench, row power
     - fixed: the flow bench reads 0.259 uW after calibration with no buffer ahead of the gate, 0 route violations, setup slack 2.368 ns at slow and hold slack 0.244 ns at fast with the 5 % derate (flow bench, routed with extracted parasitics, in the CI run on a clean clone of 1d0c8d7 and in ``signoff sim signoff/teapix.toml flow`` on 2025d05). The channel bench reads 107.27 uW at tt with its waveform file byte-identical to that of the CI run on 6c15fdb (``signoff sim`` on 2025d05), so the channel takes 107.53 uW with its logic
   * - C1-2
     - degrades a check
     - Holding the gate's enable low by case analysis to take the power after calibration crashes OpenROAD in its power analysis (signal 11), and on the net it stops with an error, so the flow bench would fail.
     - The power session takes no case analysis. With the data inputs still, the enable is still, and the gated registers and their tree read no activity.
     - flow bench
     - fixed: the flow bench's power session is unchanged and reads 0.259 uW (flow bench in the CI run on a clean clone of 1d0c8d7)
   * - C1-3
     - degrades coverage
     - Neither the logic bench nor the reset test could see the gate, since cal_sar already holds its outputs after CAL_DONE: a copy with the enable stuck high and a copy with the latch always transparent both passed 1571 checks with no failure.
     - The logic bench counts the gated clock's rising edges: every CLK edge of the search must pass and none after CAL_DONE until rst_n falls. The planted fault cal_sar_gate_on_reset takes the enable from rst_n, so that the gate never closes.
     - logic bench, row logic_bench; [[fault]] cal_sar_gate_on_reset
     - fixed: 1641 checks, 0 failures, 0 unknown outputs (logic bench, rows logic_bench and logic_reset in the CI run on a clean clone of 1d0c8d7); the planted fault is caught there with 35 failures. The always-transparent latch cannot be written with the kit's cell
