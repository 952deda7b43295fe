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
