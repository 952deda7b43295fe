Design review
=============

The plan was reviewed against the specification and the locked rows before design work, by reading only. Each finding below gave a change to the plan, and each change has a bench figure that shows it. A second review of the plan added case S1. Status is what the benches of this revision show, and names the run.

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
     - open: gain 4.03 at tt and 6.98 at slow_cold, but 2.55 at fast_hot, where the reset column leaves the pair 42 mV of margin (offset bench, schematic)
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
     - fixed at the locked corners: every node margin positive, the least 29 mV at the column at slow_cold (inl bench, schematic). The crossings are on the pending list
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
