Design notes
============

Each entry is a failure met while building the first transistor cut, with its cause and the fix. Figures are from the schematic at tt unless the entry says otherwise.

CTIA output not settled when SH1 opened
---------------------------------------

With a 2 uA branch and a 4/1 input device, OUT was still 17 mV from its final level when SH1 opened at 0.6 us (a time constant of about 41 ns). The unsettled part depended on VREF, so the vref bench read about 0.75 mV of shift. The input device became 8/0.5 at 4 uA, with the cascodes and the current source widened to 16 um to keep their current densities. The CTIA now takes about 6 uA from VDD instead of the budgeted 2 uA, which the power budget absorbs.

Hold capacitor pulled down when RSEL closes
-------------------------------------------

While RSEL is open the follower's source floats up. When RSEL closes, the source is pulled back and the follower's gate charge takes 30 to 40 mV from C2. The column reset level is taken with RSEL closed and does not see this, so the dark CDS output is -24 to -36 mV and the column's bottom margin at slow_cold is only 29 mV. The step is nearly the same at every light level, so INL stays low. A smaller follower (6/0.35) made the bottom margin worse (17 mV). This is not fixed yet.

Buffer settling test read the column's settling
-----------------------------------------------

With RSEL closed while SH2 sampled, the 1 pF column slewing through the follower's gate gave a false 1.4 mV settling error. RSEL is now open during the SH2 test, as it is in the frame. The phase margin is still run with RSEL both open and closed.

Floating X in the noise bench
-----------------------------

An open SH1 leaves X with no DC level. The operating point put X at 0.03 V and .noise did not converge. The noise bench now holds SH1's gate 0.2 V above VCL while integrating, which leaves SH1 a resistor of gigaohms. That holds X at VCL for the operating point and is open above the CDS band. The follower and column terms are taken with SH2 closed for the same reason.

CDS ripple aliased by the log grid
----------------------------------

The CDS transfer 4 sin^2(pi f T) ripples every 500 kHz, which a log frequency grid of 20 points a decade cannot follow above a few MHz. The first sum of white noise came out 4 % off the exact factor of 2. The sum now takes the transfer point by point on a fine linear grid up to 50/T, with the spectrum interpolated in log-log, and uses the mean of 2 above.

CTIA railed during the ramp
---------------------------

After SH2 fell, the first channel bench left FB closed and RST low, so the CTIA kept integrating until OUT reached VDD. The power was then taken in that railed state and read about 3 uW low at tt. The next frame's reset now starts at clock 28, after SH2 has fallen, as the frame timing allows (integration may overlap readout).

Detector pulled IN below VSS at power-up
----------------------------------------

With the photocurrent already flowing at t = 0, IN was pulled below VSS before the supply came up, and OUT started near -0.3 V. The bench's detector current now ramps up with the supply.

Maximum time step of the channel bench
--------------------------------------

A transient with a 0.5 ns maximum step took 3.9 minutes at tt. A 2 ns step gives the same figures to about 0.01 mV in 2.4 minutes.

Comparator bias late after power-up
-----------------------------------

The PMOS bias gates coupled up with the VDD ramp and only 1 uA pulled them down, so the preamplifier stayed unbiased until about 0.9 us and the search ended at code 7. The unit gate areas were cut (1 um2 NMOS, 2 um2 tail, 0.42 um2 trim), each PMOS diode is fed twice IB, and the bench bias current is present from t = 0. The bias now settles by 0.35 us.

Bleed ratio off by the narrow-width effect
------------------------------------------

One bleed device of W = 10.8 um mirrored from a reference of W = 2 um gave 6.4 times the current, not 5.4, and starved the diode loads. Every NMOS current in the comparator is now a count of one 1 um x 1 um unit.

Latch decisions alternating from clock to clock
-----------------------------------------------

The NOR set-reset latch loaded the two StrongARM outputs unequally, depending on its own state, so decisions alternated near the trip point. Equal inverters with a high switching point now sit between the StrongARM and the NOR latch.

Trim steps too large at the major carries
-----------------------------------------

The switch capacitance on each load depended on how many bits were set. With the latch kickback this added about 0.6 mV to the 31 to 32 and 15 to 16 steps. Each bit now has an idle switch pair that goes to the opposite load. An idle pair for the rounding unit made the residual worse (0.70 mV at tt, 1.03 mV at fast_hot) and was removed. The mid-code step is still 1.38 mV against a mean LSB of 1.19 mV at tt.

Latch mismatch dominated the offset
-----------------------------------

With a W 0.84 um, L 0.35 um LVT latch pair, the latch offset referred to the preamplifier input was about 10 mV and the pre-trim sigma 11 mV. Because the preamplifier gain moves about 12 % between the reset and full-scale levels, the full-scale residual reached 2.2 mV and 4 of 12 seeds missed the offset_mismatch row. The latch pair became 4 um2 and the cross-coupled pairs 2 um2. The pre-trim sigma is now 4.72 mV and the worst seed 1.02 mV.

Preamplifier gain low
---------------------

The gain was 3.4 at tt with the diodes at 1.04 uA. Half a unit was added to each bleed, which gives 4.03 at tt. At fast_hot the gain is 2.55 at the reset level and 3.65 at full scale, because the fast_hot reset column leaves the pair only 42 mV of saturation margin. This is not fixed yet.

Logic image not found with capitals in the path
-----------------------------------------------

ngspice lowers the case of the strings in a .model card, so d_cosim could not open the Icarus image under an absolute path with capital letters. The image is now named by a path relative to the run folder, which always lies five levels below build/.

Column near its window top at fast and hot with 1.7 V
-----------------------------------------------------

The inl bench was run once outside CI at fast_hot with 1.7 V. INL was 0.10 %, but the full-scale column reached 0.648 V against the window top of 0.65 V (2.3 mV of margin). At fast_hot the full-scale column is 0.654 V. Both are on the pending list under crossings.

Offset spread at fast_hot with mismatch
---------------------------------------

The 12-seed mismatch run was also run at fast_hot, where the LSB is largest, to show the rounding unit there. The worst seed's residual was 13.0 mV and 10 of 12 seeds missed 1.5 mV, with a pre-trim sigma of 31.7 mV against 4.7 mV at tt. The residual at the reset level stays small, but the full-scale residual does not. At the fast_hot reset column (0.28 V) the preamp pair keeps only 7 to 60 mV of saturation margin over the seeds, so its gain there differs from its gain at full scale, and the code found at the reset level no longer cancels the offset at full scale. The search windows of the first bench (10 and 40 mV) were also too narrow for two of these seeds, which stopped the bench. They are now 40 and 120 mV, with 14 bisection steps. The row offset_rounding keeps this run in CI and is on the pending list. The likely fix is a lower preamp output common mode (more drain headroom for the pair) or a lower column reset level at fast_hot.

Column window at fast and hot with 1.7 V
----------------------------------------

The column must hold the dark level at slow and cold and the low-capacitance full scale at fast and hot with 1.7 V, inside 0.10 V to VDD - 1.05 V with 50 mV to spare at each end. The follower's gate-source voltage at 2 uA moves 127 mV from ss, -40 C to ff, 85 C (0.153 V against 0.280 V of column reset level), and the full scale at 9.9 fF of Cint was 0.40 V, so the 0.45 V left between the two margins could not hold both. The charge that C2 lost when RSEL closed (23 to 34 mV) only shifted the frame below the reset level. A wider follower raised the reset level, but its larger gate took more charge from C2 (60 to 93 mV with W 20, L 1) and lowered the dark frame.

RSEL now closes with SH2, two clocks before SH2 opens, so the follower and the column settle while the buffer still drives C2, and the frame is held in the same state as the reset level. The dark CDS output is within 10 mV of zero instead of -23 to -34 mV. Catt became 151 fF (OUT to X gain from 0.50 to 0.40), which takes the full scale at the column to 0.31 V at ff, 85 C, 1.7 V, and VCL became 0.71 V to centre the range. The least column margin over the three locked corners and the four crossings is 54.7 mV, at ss, -40 C, 1.7 V with low R and C (inl bench, schematic; `signoff sim crossings/teapix_crossings.toml inl --corner tt,slow_cold,fast_hot,ss_cold_1v9,ff_hot_1v7,ss_cold_1v7_low_rc,ff_hot_1v9_high_rc`). INL there rose from 0.34 % to 0.47 %, and the SH2 settling error with RSEL closing during the sample is at most 0.76 mV (buffer bench, slow_cold). The column conversion gain is about 0.8 of what it was, so the input-referred noise in electrons rises for the terms after X.

CTIA noise from the current source's bias chain
-----------------------------------------------

The CTIA term of the noise estimate was 0.83 mV at fast_hot and 85 C, and about 73 % of its variance came from the unfiltered mirror chain (xmb0, xmb1, xmp0) that biased xm4. xm4's gate is now the node BPS, sampled from BP by the nfet switch xbs on RST, so the chain's noise is frozen with the sample while integrating and the CDS removes it. The ctia and noise benches hold BPS with a DC-only path from BP, since the open switch leaves it no DC level. With Catt at 151 fF as well, the estimate at 85 C is 0.46 mV (108 e-) at tt, 0.42 mV (120 e-) at slow_cold and 0.51 mV (98 e-) at fast_hot, with the CTIA term at 0.23 to 0.32 mV (noise bench, schematic estimate). The held gate's injection raises OUT's starting level by 13 to 19 mV, and OUT keeps at least 111 mV to its window at every corner and crossing (inl bench, schematic).

CTIA gain lost to the held gate's wiring
----------------------------------------

In the first drawing the BPS track ran beside the OUT track across the channel and took 2.9 fF from OUT, against about 80 fF on the held gate. OUT then moved xm4's current through its own gate, and the CTIA's open-loop gain at 50 kHz fell from 821 (schematic) to 32 (extracted, tt, 85 C), which lowered the column conversion gain by a third. xbs now sits at the left end of the top row beside xm4, BPS is the topmost track and spans only those two devices, and no capacitor or track of a moving net lies over them. BPS keeps less than 0.01 fF to OUT and X, and the gain is 746 (noise bench's conversion deck, extracted, tt, 85 C).

Conversion gain of the drawn pixel
----------------------------------

The drawn pixel couples IN to OUT, P and nodes that follow OUT by about 3 fF in all, so the integrator works on about 15 fF instead of 12 fF and the column conversion gain at tt and 85 C is 3.85 uV/e- against 4.96 uV/e- on the schematic (noise bench, `signoff sim signoff/teapix.toml noise`, extracted and with `--schematic`). That lowers the full-scale column and left the input-referred noise at 138 e- at slow_cold with Catt at 151 fF. Catt became 114 fF and VCL 0.72 V, which gives 116, 127 and 109 e- at tt, slow_cold and fast_hot (0.45, 0.41 and 0.49 mV) and keeps at least 54 mV of column margin at the three corners and the four crossings on the drawn pixel. On the schematic alone the full scale at ff, 85 C, 1.7 V would now pass the column window top by 6 mV, so the window holds only with the drawn pixel's integrating capacitance.

Column kick inside the SH2 sample
---------------------------------

With RSEL closing together with SH2, the column charging through the follower took charge from C2 inside the 200 ns sample, and the buffer had not restored it when SH2 opened near the top of its range. INL on the drawn pixel at slow_cold rose to 0.62 %. RSEL now closes two clocks before SH2, so the column has settled on the held level before the sample, and INL is at most 0.45 % over the three corners and the four crossings (inl bench, extracted).

Reference shift at the time step's resolution
---------------------------------------------

On the drawn pixel the vref bench read 1.44 mV at ss, -40 C, 1.7 V with low R and C, against 0.18 mV on the schematic. The same deck gave 0.27 mV with a 0.25 ns and with a 0.1 ns time step, so the figure was the error of the 1 ns step in a difference of two transients, not a circuit effect. The bench now steps at 0.25 ns, and the shift is at most 0.28 mV at the three corners and the four crossings (vref bench, extracted). The inl bench moves by 0.02 % between the two steps and keeps 1 ns.

Catt for the noise in electrons
-------------------------------

With Catt at 114 fF the drawn pixel's noise was 127 e- at slow_cold against the 128 e- target. Catt is now 106 fF, which gives 115, 125 and 107 e- (0.45, 0.42 and 0.49 mV) at tt, slow_cold and fast_hot, with at least 54.6 mV of column margin at the three corners and the four crossings and INL of at most 0.54 % (noise and inl benches, extracted).

With Catt at 106 fF the schematic alone would pass the column window top by 18 mV at ff, 85 C, 1.7 V (inl bench with `--schematic`), while the drawn pixel keeps 91 mV there. The column window therefore holds on the extracted pixel only, which is the netlist that every bench using the pixel simulates.

Trim unit spread at the major carry
-----------------------------------

The first-cut trim units (pfet_01v8, 0.42 um x 1 um at about 40 nA) spread by about 15 %, so the 31 to 32 step, which moves all 63 units, had a random part of sqrt(63) x 15 % = 1.2 LSB rms. Units of 0.42 um x 12 um (2.5 % by the kit's threshold coefficient of 5.86 mV um at gm/Id = 9.4 /V) gave that step a spread of 0.19 LSB rms over 40 seeds at tt (`signoff sim signoff/trim_dac.toml trim --corner tt --samples 40`, schematic), but one of the 12 seeds of the extracted array put it 0.71 LSB off. The units are now 0.42 um x 16 um: 2.26 mV of threshold spread on 6.72 um2 at gm/Id = 8.3 /V gives 1.9 %, and 120 such units in one mismatch draw at tt spread 1.7 %, so the step's random part is about 0.15 LSB rms. With the extracted array the worst step of any code over 12 seeds at tt is 0.29 LSB from the mean step (`signoff run signoff/trim_dac.toml`, row trim_dnl).

Trim bias slow at power-up with the larger units
------------------------------------------------

The 64 larger units put 2.7 pF (12 um units) to 3.7 pF (16 um units) of gate on ITRIM, which the preamp sank with twice IB. With IB rising with the supply and the 12 um units, ITRIM came within 1 % of its final current only 1.0 to 1.1 us after power-up (bench/trim.sp, schematic, tt, slow_cold and fast_hot), long after the first decision at 0.45 us. The sink is now six times IB (twelve NMOS units in the preamp, about 7 uW more at tt), and the diodes are 40 units of 0.42 um x 4 um. Each carries four units' current with a sixteenth of their gate area per unit of current. Diodes of the units' own size track best but would double the load on ITRIM, and diodes of 1 um length moved the unit current by 25 % between the corners. The unit current is 39.2 nA at tt, 50.7 nA at slow_cold and 37.8 nA at fast_hot (extracted, first cut 40.8, 38.5 and 42.6 nA). With the 12 um units and 51 diodes the LSB was 1.25 mV at tt and 1.38 mV at slow_cold, close to the top of the 0.95 to 1.4 mV band, and the diode count was chosen to bring it down. In a scratch copy of the offset deck (comparator slice, supply ramp 0.3 us, IB_CMP rising with VDD, biases sampled before each falling clock edge, schematic), ITRIM stays within 1 mV of its final value, about 1 % of the unit current, from 0.55 us on at tt, slow_cold and fast_hot with the 12 um units (1.05 to 1.15 us with twice IB). With the 16 um units it settles by 0.65 us at tt and fast_hot and 0.75 us at slow_cold, so the first decision must wait until 0.85 us (five wait clocks in cal_sar) or the sink must grow: with eight times IB and 53 diodes it settles by 0.55 us at tt and fast_hot and 0.65 us at slow_cold. After the merge the sink is nine times IB, raised with the preamp's tail, and cal_sar waits four clocks. The last bias then settles 1.05 to 1.50 clocks before the first decision at the three corners (offset bench in the CI run, extracted).

Bit-line capacitance moved between the loads at each carry
----------------------------------------------------------

The first drawing of the trim array gave each bit one metal2 line of about 80 um through the array. At code 32 OUTC carried the line of bit 5 and OUTR the five lines of bits 4 to 0 and the rounding line, and at code 31 the other way round. The latch's kickback turns such a capacitance difference into offset, so the extracted 31 to 32 step was about 4 LSB. The offset bench at tt (extracted array, first-cut preamp with the six-times-IB sink, under build/) found code 31 with a residual of 2.25 mV, against 0.60 mV with the schematic array, and a pre-trim offset of -2.54 mV. With the bit lines' wiring capacitance taken out of the extracted netlist the residual was 0.008 mV. Each bit line now has an idle twin on its E node beside it, so that one line of each bit hangs on each load at every code. The units sit next to the switches with the diodes above them, and the rounding unit sits at the bottom edge, so that its line, which hangs on OUTR only during the search, is short. The same run gave a pre-trim offset of 0.004 mV, a symmetric span (39.2 and 39.3 mV) and a residual of 0.55 mV at code 31. With the final array (16 um units, 40 diodes) it gives a pre-trim offset of 0.005 mV, spans of 37.4 and 37.4 mV and a residual of 0.62 mV, and 12 seeds at tt gave at most 0.94 mV with that preamp. Change A3 later made the steering switches cascodes, which keeps every bit line off the loads, so the twins were removed (see Trim bit lines on the preamp's outputs, below).

Rounding unit short of half an LSB in the comparator
----------------------------------------------------

Over 12 seeds at tt the residual after calibration lies between -0.004 and +0.90 mV at the reset level and between -0.008 and +0.94 mV at full scale (offset bench, extracted trim array, first-cut preamp with the six-times-IB sink, under build/), so the search truncates more than it rounds. In the array alone the rounding unit moves the load current difference by -0.4995 of a code step at every corner (bench/trim.sp). In a scratch copy of the offset bench at tt, with the 12 um units, the static trip point with ROUND forced high less that with ROUND low is +0.20 to +0.28 mV at codes 31 and 32, with the schematic and the extracted array alike, against +0.62 mV (half an LSB) by design. The unit's current enters OUTR alone and raises that diode's current by about 5 % in the first-cut load, and the latch's kickback turns the asymmetry of the two loads into about -0.35 mV of offset, so the rounding is mostly taken back. The part in the trim array was the bit-line capacitance (see above). The rest lies in the preamp's load and the latch's kickback and is handed to the preamp's redesign, whose diodes carry about five times the current. If that leaves the rounding short, a half-size unit steered from OUTR during the search to OUTC after it keeps the sum of the load currents constant, which is a change of topology to be reviewed first.

Bias settling hidden by the clock ripple
----------------------------------------

With every bench bias ramping with the supply, the first attempt took the bias as settled when each bias voltage stayed within 1 mV of its final value. The tail, trim and mirror gates ripple by 4 to 12 mV, and the common source by 38 mV, at every clock edge (latch kickback and the kit buffers' supply current), so that test never settled before the end of calibration. The offset bench now compares the one-clock mean of each voltage with its mean at the last decision (measure.trip.settled_at). With one wait clock the first decision came 0.5 clock after the bias settled at slow_cold (schematic, first-cut comparator), so cal_sar now waits four clocks. The first decision is at 0.75 us and CAL_DONE at 13.02 clocks. The offset bench prints bias_spare_clocks: 1.97 at tt, 1.71 at slow_cold and 2.17 at fast_hot with the extracted core and the trim array of six times IB (its diodes settle last, near 0.55 us).

Offset bench run time
---------------------

One offset run took 106 s at tt on the first cut (schematic, 132 clocks). A 2 ns maximum step in place of 1 ns gave the same figures to 3 uV and no saving (94 s against 93 s), because the latch's edges set the steps, so the step stays 1 ns. The searches now bisect a window that holds every healthy comparator first (residual ±6 mV in 10 steps, span 12 to 72 mV from mid-code in 10 steps, pre-trim ±120 mV in 11 steps) and fall back to the wide window only when the trip lies outside it. The latch clock is held in reset through the full-scale frame and the column ends wait one clock instead of three. The same circuit then ran in 83 s with the full-scale residual 3 uV from the longer search. With the extracted core and the new loads one run takes 92 to 100 s.

Preamp gain of the reviewed load
--------------------------------

The reviewed load (diode and cross-coupled units at 3:2) gives a gain near 2, not 5, because the loads sit near weak inversion (gm/Id about 21 /V) and the pair in moderate inversion (13 /V). A gain of 4 needs gm_x/gm_d near 5/6, and the output common mode at fast_hot must stay near 0.41 V for 100 mV of pair margin at the 0.29 V reset column. A load that is wide and long enough for that common mode (W 36 um per diode at L 2) gives 4.7 to 5.9 of gain with 129 mV of margin but a differential time constant near 100 ns. Short units (L 0.5) have a higher threshold, so they do not lower the common mode, and at 7:6 their gain spread over 12 seeds at slow_cold was 3.6 to 15.8. The load is now six diode and five cross units of W 2, L 1 per side. On the schematic (.op and .ac, no wiring) its gain is 4.08 at tt, 4.62 at slow_cold and 3.56 at fast_hot at the reset column, its time constant 10.5 ns, and its gain over 12 seeds stays within 3.85 to 5.33 at tt. At fast_hot it misses both the gain of 4 (3.45 extracted) and the 100 mV margin (89 mV extracted). No sizing of this load met gain, margin, settling and the seed spread together, so this stays open.

Latch decided one way on the extracted core
-------------------------------------------

The first drawn core decided SET at every input within ±3 mV at all three corners (core bench, extracted), and after the latch was mirrored about its tail it decided CLR at every input. The latch's outputs were not loaded alike: SET ran beside CLK on the gate tracks (3.5 fF against 1.2 fF for CLR) and PR beside SETB. The latch devices are now a mirror image about the clocked tail, SET and CLR are joined at their own inverters, and their tracks lie between tracks that do not reach the latch. SET and CLR now carry 19.5 and 19.8 fF, and the core bench makes no wrong decision at the three corners (extracted).

Memory of the preamp after a large step
---------------------------------------

The offset bench now decides on a small step (0.3 mV) one clock after a large one (16 mV) of the other sign. On the extracted core both such decisions read wrong at every corner. A further trial at tt read 0.6 mV wrong and 1.0 mV right after the 16 mV step, and 0.3 mV right after a 2 mV step, so about 4 to 6 % of a step is left when the latch decides. That matches a time constant near 16 ns on the extracted core (10.5 ns on the schematic, before the 51 fF of wiring on each output). The calibration itself lands within 0.21 mV at the three corners because its last steps are small, but the settling test is missed. It stays open with the load's gain and margin at fast_hot.

Residual search locked onto its centre
--------------------------------------

On the extracted core, 9 of 13 runs at tt (nominal and 12 seeds) gave a residual within 0.05 mV of zero, where a calibrated residual should spread over half an LSB either way. The first decision of each bisection is taken at the column level, one clock after the ramp moved from a level far away. With about 5 % of that step still on the preamp outputs, a trip within a few tenths of a millivolt of the column was decided wrong, and the bisection then closed onto the column itself. Each search level is now held for one clock before its decision, which adds about half to the run time.

Preamp time constant against the pair's current
-----------------------------------------------

With the 6:5 load of W 2 units and a 10.5 uA tail, the extracted core left about 5 % of a 16 mV step on the outputs when the latch decided, and the pair kept only 64 to 90 mV of margin at the fast_hot reset column over 12 seeds, where one seed's full-scale residual reached 1.54 mV. The tail became fifteen units (about 16 uA), the trim bias sink nine times IB and the load units W 3, so that the pair's and the loads' gm rise together. With VCL at 0.72 V the fast_hot reset column is 0.301 V. On the extracted core (nominal) the pair margin at the reset column is now 210, 289 and 137 mV at tt, slow_cold and fast_hot, and the settling test reads 1, 0 and 1 of 2 wrong. The gain fell to 3.71, 4.01 and 3.33 at the reset column, because the loads carry the larger trim current as well and sit nearer weak inversion than the pair. A ratio of 8:7 would bring it back to about 4 but lengthen the time constant by half on the schematic, so the gain of 4 at tt and fast_hot stays open.

Held level moved by the integrator on the drawn pixel
-----------------------------------------------------

With the drawn pixel, comparator core and trim array merged, the offset bench read a full-scale residual of -2.53 mV at tt and a full-scale preamp gain of 1.2 to 2.4, against 0.51 mV and 3.3 to 3.7 at the reset level. The column rose by 8 mV through the full-scale searches. The offset bench's frame left FB closed and RST low after SH2 opened, so the CTIA kept integrating and OUT, X and Y kept rising. The drawn pixel couples HOLD to Y by 2.7 fF, to X by 1.6 fF and to OUT by 0.8 fF (extracted pixel, ``signoff extract signoff/pixel.toml pixel``), against about 130 fF on HOLD, which moved the held level by about 6 mV/us at full-scale light. The offset bench now starts the next frame's reset at clock 28, as the channel bench does, and the full-scale residual is 0.49, 0.43 and 0.76 mV at tt, slow_cold and fast_hot with a full-scale gain of 3.3 to 3.7 (offset bench, extracted).

The coupling itself is still in the layout. In the channel bench the next frame's reset moves the held column of a 3.0 nA frame by -5.4 mV at tt, -3.5 mV at slow_cold and -7.9 mV at fast_hot, after which it stays within 0.1 mV through the ramp (channel bench, extracted). An integration that overlaps readout moves the held level while it is read. A ground shield between HOLD and the X, Y and OUT tracks is the fix for the next layout revision.

OUT's preset lost to the reset line's coupling on the drawn pixel
-----------------------------------------------------------------

On the schematic pixel OUT starts integrating 15 to 35 mV above VREF, as the preset intends (out_low 0.415 to 0.434 V in the inl bench at the three corners and the four crossings). On the drawn pixel it starts at 0.54 to 0.59 V (inl bench in the CI run, extracted). The extracted pixel couples IN to RST by 0.96 fF, so the fall of RST puts about 1.7 fC on IN, which the loop moves to OUT as about 115 mV over the 15 fF of integrating capacitance, on top of the AZ switch's own injection. The CDS removes the step, and OUT still keeps at least 292 mV to its window at the three corners (inl bench, extracted), so no row is missed, but the headroom that the preset buys is mostly spent. This is not fixed in this revision. The next layout revision routes RST away from IN and shields IN, together with the HOLD shield above.

Full-scale residual at fast_hot over 40 seeds
---------------------------------------------

The 40-seed runs of the offset bench (``make offset-seeds``, extracted pixel, core and array) hold every seed at tt and slow_cold, but 3 of 40 seeds at fast_hot miss 1.5 mV at full scale: seeds 17, 26 and 36 with 1.59, 3.21 and 1.69 mV, while their reset-level residuals are 0.71, 0.94 and 0.70 mV. Their pre-trim offsets are among the largest at that corner (-9.5, -19.0 and +6.6 mV). At the fast_hot reset column the preamp's gain is about 10 % below its full-scale gain (2.96 against 3.28, nominal), so the part of the offset that the latch contributes is referred to the input differently at the two levels, and the code found at the reset level leaves the difference at full scale. The 12 seeds of the CI rows do not include these seeds. The fix is the same as for the gain row: a load that holds the gain at the fast_hot reset level, which is open on the pending list.

Trim bit lines on the preamp's outputs
--------------------------------------

The extracted preamp's differential bandwidth was 11.2 MHz at tt (gain 3.84, gain-bandwidth 43 MHz), while the same preamp with the trim array replaced by ideal currents reached 29.9 MHz (121 MHz). The trim array's NMOS switches conducted in triode with their gates at VDD, so each bit line and its idle twin followed its output, and their wiring (17 to 35 fF a line, 8 fF between D5 and E5) hung on OUTC and OUTR, about 210 fF a side on top of about 120 fF of the core (small decks of the extracted core and array, tt, reset column, code 31). Change A3 (reviewed, see the design review) makes each steering switch a pfet_01v8 of W 0.84 L 0.35 whose gate is at 0 V when it conducts, so it works as a cascode. Its bit line sits at the switch's VSG, 0.85 to 1.26 V over the corners, whatever the output does, and each output sees one switch drain per bit at every code, so the idle twins were removed. The same decks with the A3 array gave 28.2 MHz and 108 MHz. Each bit line now ends at its highest unit, because a code change kicks the lines through the switch gates and the small bits recover only through their own current (review finding A3-1).

Preamp output wiring in the core
--------------------------------

With the smaller load units the extracted OUTC still carried 65 fF of wiring, 17.5 fF of it to OUTR, which counts twice in the differential time constant. Every terminal of the core's single row runs on metal 1 to a track beyond the tallest device, so the load units' stubs were as long as the widest pair finger, and OUTC and OUTR ran on neighbouring tracks. They now take the tracks nearest the row with empty slots between them. The track separation removed about 2.3 fF of the coupling for each side of the row, and the rest lies in the stubs of the alternating load units. The drawn core now carries 57 fF on OUTC, 13 fF of it to OUTR (``signoff extract signoff/comparator_core.toml comparator_core``).

Column kicked through the pair's gate
-------------------------------------

With the pair at W 24 L 1.5 a side (for gain and matching) the settling test read one decision wrong at tt on the extracted blocks (offset bench on a scratch copy), although the preamp alone settled to within 0.12 mV. A ramp step moves CS by about half the step, and the column-side gate couples it into the column, which recovers only through the pixel's follower (about 20 kOhm against 1 pF). In small decks with a 20 kOhm column source the error 51 ns after a 16 mV step was 0.25 mV with that pair, 0.12 mV with a W 16 L 1 pair, and 0.09 mV with a 1 kOhm source. The pair is back at W 16 L 1, 16 um2 a side.

Pair fingers at the fast_hot reset column
-----------------------------------------

Drawn as four W 4 fingers a side, the pair's extracted VSG at fast_hot was about 16 mV lower than that of one W 16 device, so it kept 16 mV less margin at the 0.29 V reset column and the offset bench gave a gain of 3.71 there against 5.13 at full scale (extracted, nominal). Narrow fingers of pfet_01v8_lvt fall in another bin of the kit's model. With two W 8 fingers a side, as on the first drawn core, the gain at the fast_hot reset column is 4.30 and the pair keeps 154 mV of margin (offset bench, extracted, nominal).

Trim bias settling behind the cascode array
-------------------------------------------

With the A3 array the trim bias settled 13 ns later at slow_cold, so the first decision came only 0.92 clocks after it. cal_sar now waits five clocks: the first decision is at 0.85 us and CAL_DONE at 14.02 clocks, with 2.18, 1.92 and 2.40 clocks to spare at tt, slow_cold and fast_hot (offset bench, extracted, nominal). The bit-0 line, which charges from its one unit alone, is now watched too. Every code change kicks it, so its settling is judged against its mean at the first decision, and it settles at 0.60 to 0.63 us. The channel bench's frame starts one clock later, at 1.5 us.

Preamp gain and settling, three attempts
----------------------------------------

The rows preamp_gain (at least 4 at the reset column) and preamp_settling (no wrong decision 49 ns after a 16 mV step to 0.3 mV of the other sign) were open after the core was first drawn. The attempts, each on the extracted core and array:

- First, the reviewed load at 6:5 with units of W 3 L 1 and a 15-unit tail: gain 3.28, 3.64 and 2.96 at tt, slow_cold and fast_hot, and both settling decisions wrong at every corner (CI run on a clean clone of ae9c329).
- Second, in small decks, shorter and smaller load units alone (W 1.5 L 0.5): the error 51 ns after the 16 mV step only fell from 1.8 to 0.8 mV at tt. Taking the trim array out of the deck showed that its bit lines held most of the outputs' capacitance.
- Third, change A3 with the preamp resized (tail 24 units, pair W 16 L 1 in two fingers a side, 11 diode and 10 cross units of W 1.4 L 0.35, outputs' wiring cut): gain 5.11, 5.78 and 4.30, no wrong decision at any corner, pair margin at least 154 mV at the reset column (``signoff sim signoff/teapix.toml offset --corner CORNER --samples 0`` on 2e534ee, extracted). Both rows are met.

The larger tail raises the channel's power at tt from 87.4 to 105.8 uW against 110 uW (channel bench, extracted, nominal), and the trim span falls from 41.1 to 29.1 mV against 25 mV, because the pair's gm rose.

Gain spread of the diode and cross-coupled load
-----------------------------------------------

Over 40 seeds a corner the load of eleven diode and ten cross-coupled units a side gave a preamp gain of 2.72 to 10.84 at tt, 2.76 to 15.09 at slow_cold and 2.59 to 7.64 at fast_hot (``make offset-seeds`` on 2e534ee, extracted), and 10 to 13 seeds a corner read a settling decision wrong. Its differential conductance is gm_d - gm_x, about a tenth of either term, so a unit mismatch of a few percent moves the gain by tens of percent and sets a hysteresis on some seeds. Change A4 (reviewed, see the design review) puts the gates of every load unit on CMG, the midpoint of two chains of six res_high_po_0p35 segments (l 15 um, about 104 kOhm a side at tt) from OUTC and OUTR. For the common mode the loads are diodes through the resistors, so the outputs sit at the loads' VGS and every unit carries its branch's whole current. For a differential signal CMG stays put and the gain is gm times the resistor beside the output resistances, with no positive feedback. The units became W 2.8 L 0.7 (21 a side), which keeps the W/L and so the output common mode, doubles their output resistance, and hangs their gates on CMG instead of the outputs.

In a scratch copy of the offset bench with the schematic core (nominal), four segments a side and the old W 1.4 L 0.35 units gave a gain of 3.97 at the fast_hot reset column, six segments 4.92 with 156 mV of pair margin, and six segments with the W 2.8 L 0.7 units 5.60 with 188 mV. On the drawn core the gain is 7.03, 8.48 and 5.56 at the reset column and 7.53, 8.70 and 6.57 at full scale at tt, slow_cold and fast_hot, with 249, 316 and 185 mV of pair margin and no wrong settling decision (``signoff sim signoff/teapix.toml offset channel --corner tt,slow_cold,fast_hot --samples 0`` on aaa7722, extracted). The trim span is 29.1 mV, and the channel takes 105.7 uW at tt.

Latch offset at fast_hot from its strong tail
---------------------------------------------

With the A4 load and the first latch, 3 of 5 seeds at fast_hot left 2.1 to 3.2 mV at full scale with less than 0.35 mV at the reset level, and their pre-trim offsets were -12 to -19 mV, against -2.5 to +4.2 mV for the same seeds at slow_cold (scratch copy of the offset bench, schematic core). The shift from the reset level to full scale was about -15 % of the pre-trim offset on every seed. A fixed 10 mV in series with the pair moved it by +1.7 % and a fixed 2 uA into one output by -0.3 %, while 20 mV in series with the latch's input moved it by -17 %, which is the ratio of the preamp's gains at the two levels (5.6 and 6.6). Swapping the latch's inputs and outputs on seeds 1 and 2 changed their pre-trim offsets from -19.1 to +10.9 mV and from -12.3 to +15.7 mV, so about 15 mV at the input, some 80 mV at the latch, came from the latch. Its clocked tail (pfet_01v8 W 4 L 0.15) let the input pair's source rise close to VDD, so at the 0.42 V input common mode of fast_hot the pair ran at a large overdrive, and the cross-coupled devices' mismatch counted at the input in that ratio. The tail is now W 1 L 1, which limits the current and the pair's overdrive. Seeds 1 and 2 then gave -5.4 and +3.2 mV before trim and at most 0.57 mV after it. A tail of W 0.42 L 2 gave about the same. The core bench still makes no wrong decision at the three corners (``signoff run signoff/comparator_core.toml`` on aaa7722, extracted).

This is also the cause behind the earlier entry on the full-scale residual at fast_hot over 40 seeds, which the gain spread of the old load made worse.

Common source settling with the column
--------------------------------------

With the A4 load, 2 of 12 seeds at slow_cold gave bias_spare_clocks of -3.8 and -2.1, because the common source settled at 1.23 and 1.06 us. In a scratch copy of the offset bench the column itself settled at 1.23 and 1.06 us on those seeds, and the common source less the column, the pair's source-gate voltage, at 0.72 and 0.60 us. While CAL is high both preamp inputs are on the column, so its slow drift at slow_cold is common to the pair and not a bias of the comparator. The offset bench now watches the pair's source-gate voltage, and CMG as well.

Common-mode loop of the resistor load
-------------------------------------

The A4 load closes a loop from the loads through the outputs and the resistors back to CMG, with a gain near 36. The review of A4 measured 48 degrees of phase margin at fast_hot on its own deck, and 40.5 degrees with 100 fF of wiring a side (finding A4-2). A 30 fF cap_mim_m3_1 now lies across each resistor chain, which puts a zero near the crossover. The core bench steps 0.5 uA out of each output with the latch held in reset and prints the rebound of the common mode past its final level, as a share of its dip. On the drawn core it is 0.06 % at fast_hot and 0 at tt and slow_cold, against 13.5 % at fast_hot without the capacitors (core bench, extracted, on aaa7722 and on a scratch copy without them), which for a second-order loop is about 53 degrees. The capacitors sit under the resistor chains below the gate tracks.

Column still falling during calibration on one slow_cold seed
-------------------------------------------------------------

Over 40 seeds a corner every comparator bias settled at least 1.36 clocks before the first decision, except on seed 38 at slow_cold, where the pair's source-gate voltage settled only 0.67 clocks after it (``make offset-seeds`` on fa0c659, extracted). A copy of that run with the pixel's nodes watched (the same header, netlist and ngspice settings as signoff's run, one-clock means) shows the cause in the pixel. After the supply ramp X stands at 0.90 V instead of the clamp level VCL of 0.72 V and falls back with a time constant near 0.5 us, against about 0.05 us on the nominal circuit, so the column falls from 0.31 V at 0.4 us to 0.17 V at 1.4 us while cal_sar searches. Both preamp inputs sit on the column during calibration, so the code is still right (0.31 mV left at the reset level), but the pair's drain voltage falls with the column and its source-gate voltage creeps by about 2 mV. With about 206 fF on X, that time constant means some 2 MOhm in the clamp path. The clamp SH1 is a minimum nfet_01v8 (W 0.42 L 0.15) with its source at VCL, so at slow_cold, with body effect and this seed's threshold, it is left with little overdrive. In a copy of the same run with only SH1's width raised to 1 um in the extracted netlist (the same mismatch draw, scaled to the larger area), X is at 0.720 V by 0.4 us, the column holds 0.156 V from 0.5 us on, and the pair's source-gate voltage stays within 0.1 mV through the search. A slow clamp also leaves part of a frame's swing on X at the next integration on that seed.

The clamp's overdrive at slow_cold is VDD less VCL less a threshold raised by body effect, about 0.98 V against 0.8 to 0.85 V, so a few tens of mV of mismatch put a minimum nfet_01v8 in weak inversion. A scratch deck of 200 clamps, each the kit device with SH1's sizes, its own mismatch draw, 206 fF on its X and an ideal VCL (slow_cold models, seed 7, not kept in the project), showed how common that is. With the nfet_01v8 of W 0.42, 35 of the 200 took longer than 0.75 us to bring X from 0.90 V to within 1 mV of VCL after the supply ramp. After a 0.8 us reset from a full-scale X of 1.15 V, 30 of the 200 still held more than 1 mV of the last frame, and the worst held 354 mV. W 1 um settled every draw by 0.33 us, but it doubles the injection onto X (2.4 mV against 1.0 mV at slow_cold, 3.4 mV against 1.5 mV at fast_hot). An nfet_01v8_lvt of the same W 0.42 L 0.15 settled every draw by 0.31 us after power-up and left none of the 1.15 V frame after the reset, with an on-resistance of at most 20 kOhm at VCL (11 kOhm median), and its injection stays at 1.0 mV (slow_cold) and 1.5 mV (fast_hot). Off, its gate is at least 0.7 V below its source, so it adds no leakage onto X that the bench can tell from the junctions.

SH1 is now that LVT device, in circuit/pixel.spice, in the ctia bench's pixel load and in layout/pixel.tcl, where it sits between the LVT devices xfbn and xsh2n. The drawn pixel passes DRC and LVS, and its dark column keeps 56.9 mV of margin at slow_cold (``signoff run signoff/pixel.toml``). The noise bench holds SH1's gate 0.2 V above VCL while integrating, which now leaves 0.16 GOhm at fast_hot, a corner near 5 kHz, far below the CDS band. The noise estimate at fast_hot is 0.495 mV (``signoff sim signoff/teapix.toml noise --corner fast_hot``, extracted pixel).

The change of model moves every seed's draw, because the extracted pixel lists its devices in another order and the LVT model draws its own parameters, so seed 38 of the new runs is another part. A rerun of the old extracted netlist with seed 38 at slow_cold (signoff's header, netlist and ngspice settings, run outside signoff) gave the recorded -0.67 clocks and code 46 again. With only SH1's model changed in that netlist the draws of the other devices moved too (pre-trim offset -8.1 mV against 12.5 mV), so the old part could not be run with the new clamp. The new 40-seed runs (doc/offset_seeds.rst) are the evidence: every seed keeps at least one clock at every corner.

Before this was found the offset bench took its gain and settling tests about the column level of the end of calibration. On seed 38 at slow_cold the column had fallen 11 mV by the settling test, so one decision read wrong and the gain read 9.17 against 8.60. The bench now takes both tests about the column as it is when each starts.

Memory from one frame to the next
---------------------------------

The first drawing of the pixel coupled HOLD to IN by 1.16 fF and to X by 1.56 fF. When SH2 closed at clock 24, HOLD jumped from the last frame's held level to this frame's, and the charge landed on the integrator's virtual ground and on X, which floats from SH1's release. The 200 ns sample also left C2 short of its level by 1.1 to 1.8 mV after a step down (buffer bench). A dark frame after a 4.5 nA frame read 6.0, 4.5 and 8.5 mV above a dark frame after a dark one at tt, slow_cold and fast_hot, and a full-scale frame after a dark one 6.7, 4.5 and 8.9 mV below (memory bench, two frames in one transient, extracted pixel, first drawing).

IN now runs on metal4 between VSS walls over a VSS floor on metal3, and HOLD runs on the top track beside BPS, away from IN and X. The couplings from IN fell to 0.026 fF to HOLD, 0.081 fF to RST and 0.15 fF to OUT, and HOLD keeps 0.36 fF to X (``signoff extract signoff/pixel.toml pixel``). SH2 now closes with RSEL at clock 22 and opens at clock 26, so the buffer settles C2 from the last frame's level and restores the follower's charge within a sample of 400 ns. The buffer bench's settling error is 0.001 mV, and the memory bench reads at most 0.23, 0.08 and 0.12 mV at tt, slow_cold and fast_hot (CI run on a clean clone of d9accfa) and at most 0.30 mV at the crossings. With the two-clock sample the new drawing still read -0.58 mV at fast_hot, and a six-clock sample gave 0.34 mV at tt, no better than four, so what is left comes from the remaining coupling to X.

Closing SH2 at clock 1, while RST and SH1 still hold IN and X, also removed the memory (at most 0.17 mV), but it overwrites C2 when the next frame starts. The frame would then have to be read out before the next frame's reset, and the readout could no longer overlap the next integration. The time-delayed CDS of "A Low-Noise and High-Integration Readout IC with Pixel-Level Single-Ended CDS for Short-Wave Infrared Focal Plane Arrays" (section 3.1) is built for integrate-while-read, where the readout must only end before the next frame's SH2 closes, so that timing was not taken.

The shield also took about 2 fF of IN's coupling to OUT and P away from beside Cint, so the column gain rose by about 13 % (full scale at tt from 223 to 257 mV in the memory bench), and the least column margin at slow_cold is now 54.0 mV (inl bench, ``signoff run signoff/pixel.toml``). At the crossing ff_hot_1v7 the full-scale column now comes 48.5 mV below the window's top, against 91.1 mV before and the 50 mV that F4 asks (``make crossings``). The window's top is taken from the pair's threshold at -40 C, and the pair keeps 482 mV of saturation margin there, so no row is missed. A larger Catt would restore the margin and is not made in this revision. OUT starts 83 to 114 mV above VREF at the three corners instead of about 150 mV above the schematic's start.

Held column moved by the next reset
-----------------------------------

HOLD keeps 1.3 fF to Y, 0.67 fF to OUT and 0.36 fF to X, which all jump when the next frame's reset starts. The held column of a 3.0 nA frame moves by 2.7, 3.1 and 2.1 mV at tt, slow_cold and fast_hot from clock 27 to clock 32 (channel bench, held_move_mv, extracted, CI run on a clean clone of 7005f59), against 3.5 to 7.9 mV with the first drawing. The move is not proportional to the frame's signal. It is largest for a dark frame and falls as the signal rises. While the next frame integrates, a dark frame's column returns to its held level and a bright frame's falls below it. A frame read while the next one starts is therefore off by an offset of a few mV as well as a gain error. The channel bench reads the 3.0 nA frame only, so it does not show how the move depends on the level. Dark and 4.5 nA frames were run on the whole extracted channel outside the benches, and none of their figures is recorded here. No row judges the move.

Noise estimate's accounting
---------------------------

The noise bench weighted the spectrum at HOLD with the CDS transfer, but the first sample is the charge frozen on X by the fast clamp, which the buffer and SH2 do not filter. .noise gives no phase, so the two samples cannot be combined exactly. The bench now brackets the terms ahead of the SH1 sample between the CDS weight on HOLD's spectrum (both samples filtered) and on X's spectrum times the buffer gain (neither filtered), and the row takes the high end. The follower and column term is taken with SH2 open, HOLD floating on C2 through a DC-only path from Y, as while the column is read. C2's leakage shot noise over the hold is q I T / C^2, not twice that. OUT's level and the conversion gain come from a transient of a dark frame and a 0.1 nA frame, instead of an operating point at OUT = 0.45 V and a small-signal transimpedance at 50 kHz. The transient gives 4.84 uV/e- at fast_hot, 85 C, where the small-signal figure was 4.61 uV/e- at the same operating point. At fast_hot the estimate is 0.496 to 0.525 mV (before the shielding of IN, noise bench, extracted pixel), against 0.495 mV with the old accounting.

The comment on xbs said that the bias chain's noise stays out of the frame. Sampling BP onto xm4 keeps it off xm4 only, and 135 to 144 uV of it still reaches the column through the cascode gates CN and CP. Quieting CN and CP in the same way is a change of topology and was not made in this revision.

Trim span least at ff and -40 C
-------------------------------

The span is the trim unit current over the pair's gm. A DC scan of the preamp and trim array schematics over process, supply and temperature found it least at ff and -40 C, where the pair's gm/Id is near 11.9 /V against 10.3 /V at tt and 27 C, and where the ratio of the L 4 diodes to the L 16 units is also lowest (a unit current of 51 to 53 nA against 57 nA at tt). At ss and -40 C the ratio rises to 68 to 70 nA, so slow_cold is not the worst point. The offset bench read 23.9 mV at ff, 1.7 V and -40 C, where the locked corners read 29.1 to 33.3 mV (extracted, nominal). The array now has 32 diodes instead of 40, which raises the unit current by a quarter with no more bias current: 70.1, 80.7, 70.1 and 64.0 nA at tt, slow_cold, fast_hot and the worst point (trim bench, extracted). The nominal span is 30.0 mV at the worst point and 36.4, 34.8 and 41.7 mV at the locked corners, with LSBs of 0.97 to 1.34 mV. A larger sink in the preamp would have cost about 5 uW and put the channel over 110 uW, while the extra unit current costs 1.6 uW (channel power at tt 107.3 uW). The point is the crossing ff_cold_1v7_high_rc.

The trim bench sank six times IB while the preamp sinks nine, so trim_dnl judged the array at about two thirds of its unit current. It now sinks nine times IB from eighteen units.

Column source and logic interface drawn
---------------------------------------

The column mirror is one row of five W 8 L 2 units with the diode between the two outputs and a dummy at each end (187.9 um2, 11.2 fF of wiring). The interface is one row of the kit's cells with three tap cells (93.0 um2, 25.5 fF). The estimated wire loads of both schematics are gone. The column's comment said that the outputs were saturated from a 0.10 V column, but the sink current falls by 11.3 to 11.9 % from 0.65 V to 0.10 V (column bench, extracted). Most of that is output conductance, and below 0.15 V the units reach the edge of saturation. A fixed sink in the inl bench gave 0.36 % INL at slow_cold against 0.62 % with the drawn source (schematic column, first drawing of the pixel), so the source's share of the INL is about a quarter of a percent there. The row column_droop (at most 15 %) holds it.

With the interface extracted flat, the offset deck's inv_1 load on DOUT had lost its definition, which had come with the interface's schematic, and every offset run stopped on an unknown subcircuit. The kit inverters that load DOUT and CAL_DONE in the offset and channel benches are now listed cells, extracted from the kit's own layouts.

Model's sample step and buffer lag
----------------------------------

The first model took one SH2 step, measured in the dark, for every frame, and missed the transistors by 4.3 mV at 4.5 nA at tt. The step of C2 when SH2 opens falls from -13.5 mV at the dark Y to -7.3 mV at Y = 1.02 V, because the charge of the sample gate's channel follows its overdrive. The model's step is now a quadratic in Y, fitted from the pixel frames at 0, 1.25, 2.75 and 4.25 nA, which are not points of the sweep. Y also sits about 1.5 mV below the buffer's DC transfer at 4.25 nA, since the buffer follows a moving X with a lag of about 10 ns, so the model's buffer has one pole, measured from the same frames. With both, the model agrees with the extracted pixel and column within 0.26 mV at tt, 1.13 mV at slow_cold and 0.25 mV at fast_hot over the ten points (model bench, ``make model-records``).

At slow_cold the model's ten-point INL is 0.077 % against 0.321 % on transistors, so its curvature there does not follow theirs, while its error stays within 1.13 mV. The model's fine sweep at slow_cold is therefore a model figure only, as its record says. The row model_agreement is held at tt.

SH1 stops clamping above 1.1 V at slow_cold
-------------------------------------------

The model bench takes the buffer's and the follower's DC transfers with RST, SH1, SH2 and RSEL closed, sweeping VCL so that X follows it. At slow_cold the clamp SH1 (nfet_01v8_lvt with its gate at VDD) stops conducting above about 1.1 V of VCL, and X was 120 mV short of VCL at 1.35 V, so the first version of the bench failed there. The transfers are now taken against X and HOLD as the sweep leaves them, and the bench requires X to equal VCL at 0.72 V and HOLD to follow Y. In the frame SH1 only clamps X to 0.72 V, so the circuit is not affected.

Model of the trim transfer
--------------------------

The comparator model shifts the trip point by a weight per trim bit, and over 1,000 model columns a corner it gives a worst residual of 0.737, 0.647 and 1.250 mV at tt, slow_cold and fast_hot, with none over 1.5 mV (``make offset-spread``). Run on each of the 40 transistor seeds' own figures, it picks the transistors' code on 38, 37 and 31 seeds, and one code away on the rest, always one code below at fast_hot. The seeds give only the bit 5 and the bits 0 to 4 excursions, so the model's shift per code is constant from code 32 to each end code, while the transistors' shift per code near code 32 is about 1.129 mV against a mean of 1.158 mV at tt. Rescaling the weights by a fitted factor and moving the rounding unit did not improve the agreement at every corner, so neither was kept, and the record lists the curvature among what the model leaves out.

Logic bench's residual bound at a large carry step
--------------------------------------------------

The first logic bench held every residual inside the trim range to half an LSB. A case with bit 5 heavy by 1 % at -0.5 LSB then failed with 0.82 LSB at code 31, which is the right code: the offset with the rounding unit sits exactly on code 32's threshold, and the 31 to 32 step is 1.32 LSB. The bench's bound was wrong, not cal_sar. The residual is now held above minus the rounding unit and at most the next code step less the rounding unit, which is half an LSB either way when the steps are equal, and the case stays in beside one at -0.9 LSB.

Icarus 13 reports $isunknown of a concatenation of known bits as unknown, so the comparator model tests trim, ROUND and CAL one at a time.

Flow reader stopped on a timer warning
--------------------------------------

The flow bench fails on any warning in the timing sessions that read slack and power. The first session asked for the net of an unconnected pin, which printed a timer warning and stopped the bench. The session now reads the pin's net directly.

Logic's clock after calibration
-------------------------------

The stock flow put cal_sar's power at tt after calibration at 10.41 uW, almost all of it the 14 registers' clock pins and their tree, which the channel's 107.27 uW did not hold because d_cosim does not simulate the logic's power. Together that is 117.7 uW against 110 uW. A latch and an AND gate written in the RTL stopped the registers' clock after CAL_DONE, but the tree builder then balanced the latch against the registers and put seven clock buffers ahead of the gate, and the logic still took 7.41 uW. cal_sar now instantiates the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), which the tree builder takes as a gate, and the logic takes 0.259 uW after calibration (flow bench). Icarus reads the cell from the kit's functional models. The channel bench's waveforms with cal_sar in d_cosim are byte-identical to those before the gate.

What the drawn core left open
-----------------------------

After the core was drawn, every locked row had a bench and was met except the six of the model, the logic and the flow, so no row of the drawn blocks was attempted again. Three margins stay open, none of them a row:

- The column's top margin at the crossing ff_hot_1v7 is 48.5 mV against the 50 mV that the design review asks (F4). The pair keeps 482 mV of saturation there. A larger Catt would restore it at some cost in electrons, and it would change the drawn pixel, so it is not made here.
- The stretch row on the pre-trim offset sigma reads 7.05 mV on the CI run's 12 seeds at tt, and 4.92, 4.86 and 5.01 mV over 40 seeds at tt, slow_cold and fast_hot. It gates nothing.
- CN and CP still carry the CTIA bias chain's noise, about 4 % of the read noise. Quieting them changes the CTIA's topology.

The power row was met on the channel bench, but it leaves out the logic, which the stock flow put at 10.41 uW after calibration. That is now fixed by the clock gate (see above).
