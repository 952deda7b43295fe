# teapix

teapix is one readout channel of a short-wave infrared focal plane on SKY130 (sky130A), at one 1.8 V supply (1.7 to 1.9 V, -40 to 85 C). A capacitive transimpedance amplifier (CTIA) integrates the detector current onto 12 fF. The pixel takes a time-delayed single-ended correlated double sample, as in "A Low-Noise and High-Integration Readout IC with Pixel-Level Single-Ended CDS for Short-Wave Infrared Focal Plane Arrays" (section 3): a series capacitor C1 is clamped just after reset and then follows the integrator, a unity-gain buffer copies it, and a second switch samples the difference onto C2 2.0 us later. A row-selected source follower drives the 1 pF column. A column comparator compares the column with a single-slope ramp, and at power-up a SystemVerilog SAR (cal_sar) trims its offset through a 6-bit current DAC.

```
 detector        CTIA             time-delayed CDS                   pixel SF     column
 I 0..4.5nA   +---------+  OUT  C1   X  +-------+    SH2   Y         RSEL          COL (1 pF)
 40 fF   -->--| CS amp  |--+----||---+--|buffer |----/----+--| SF |---/---+-------+-------> col
 10 GOhm  IN  | cascode |  |   SH1 |   | 5T OTA|          C2               |       |
              +----+----+  CL   VCL  Catt +-------+        100f          Iload   +--------------+
                 Cint 12f (preset to VREF)                                 RAMP->| preamp + trim|-> latch -> DOUT
                                                                                 +------+-------+
                                                        cal_sar (SystemVerilog) <- DOUT   trim[5:0], CAL -> CAL_DONE
```

## Results

The pixel, the comparator core (preamp with its CAL switch, and the latch) and the trim array are drawn in Magic, and every bench that uses them simulates their extracted netlists (capacitance only). The column source and the logic interface cells stay schematic, with estimated wire loads. Every figure below is the worst over the locked corners (tt, slow_cold, fast_hot). The rows are from the `signoff run` that `.ci/run` made on a clean clone of 267c2ae (green, 1021 s on 8 cores), with the pixel's LVT clamp. The 40-seed figures are from `make offset-seeds` on the same circuits (doc/offset_seeds.rst), whose seeds 1 to 12 are the seeds of the mismatch rows. signoff's own table calls these rows met on the schematic, because the column source and the logic interface cells in the same benches are still schematic. The noise figure is an estimate from .noise plus the sampled kT/C terms, not a transient measurement. The real-number model does not exist yet. The clamp's change of model moved every seed's mismatch draw, so seeds 1 to 12 are other parts than before, and the stretch row's pre-trim sigma went from 5.36 to 3.84 mV with no change to the comparator. Over the 40 seeds of `make offset-seeds` at tt the same sigma is 4.55 mV.

| row | limit | figure | where | status |
|---|---|---|---|---|
| CDS INL, 0 to 4.5 nA, 2 us onto 12 fF | at most 1 % FS | 0.30 % | tt | met (extracted pixel) |
| CDS move for a VREF shift of ±20 mV | at most 1 mV | 0.24 mV | fast_hot | met (extracted pixel) |
| dark read noise at 85 C | at most 1.0 mV rms | 0.50 mV | fast_hot | met (extracted pixel, estimate; 108 to 122 e- input-referred) |
| stretch: dark read noise | at most 0.6 mV rms | 0.50 mV | fast_hot | met (stretch) |
| CTIA phase margin while integrating | at least 55 deg | 87.4 deg | slow_cold | met (schematic CTIA) |
| CDS buffer phase margin | at least 55 deg | 79.6 deg | fast_hot | met (schematic buffer) |
| offset after calibration, reset and full-scale levels | at most 1.5 mV | 0.28 mV | fast_hot | met (extracted) |
| the same, 12 mismatch seeds at tt | at most 1.5 mV | 0.59 mV | tt, seed 7 | met (extracted) |
| the same, 12 seeds at fast_hot (the project's own row) | at most 1.5 mV | 0.94 mV | fast_hot, seed 7 | met (extracted) |
| the same, 12 seeds at slow_cold (the project's own row) | at most 1.5 mV | 0.53 mV | slow_cold, seed 1 | met (extracted) |
| stretch: pre-trim offset sigma, 12 seeds at tt | at most 5 mV | 3.84 mV | tt | met (stretch) |
| trim span from mid-code | at least 25 mV | 29.1 mV | slow_cold | met (extracted); least over the 40-seed runs 26.6 mV |
| calibration time from power-up | at most 16 clocks | 14.02 clocks | every corner | met (extracted, with cal_sar) |
| whole channel works, tt and every corner | 1 | 1 | every corner | met (extracted, with cal_sar) |
| power per channel at tt after calibration | at most 110 uW | 105.7 uW | tt | met (extracted; the logic's own power is not simulated in d_cosim) |
| preamp gain at the reset level (the project's own row) | at least 4 | 5.56 | fast_hot | met (extracted); over 40 seeds a corner within 0.92 to 1.06 of nominal |
| preamp settling before a decision (the project's own row) | 0 wrong | 0 | every corner | met (extracted); 0 wrong on every one of the 40 seeds a corner |
| model against transistors | at most 4 mV | none | | not built yet, on the pending list |
| logic bench, reset test, routing and slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 | none | | not built yet, on the pending list |

The drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, each with one row on the block alone. Their areas are reported, not gated: the pixel 1465.5 um2 (about 53 um x 27.6 um, against the 15 um x 15 um aim), the comparator core 15426 um2 (``signoff run signoff/comparator_core.toml`` on aaa7722) and the trim array 4194.2 um2 (on 2e534ee). The 40-seed runs of the offset bench are recorded in doc/offset_seeds.rst, and the crossings in doc/crossings.rst.

The drawn pixel has two couplings that its next layout revision must remove, although no row is missed because of them. RST couples to IN by 0.96 fF, which lifts OUT's starting level by about 150 mV (0.54 to 0.59 V against about 0.42 V on the schematic). HOLD couples to X, Y and OUT by about 5 fF, which moves the held column of a 3.0 nA frame by 3.5 to 7.9 mV when the next frame's reset starts. Both are described in the design notes.

The pixel's clamp SH1 is an nfet_01v8_lvt. The minimum nfet_01v8 that it replaces was left in weak inversion at slow_cold on some parts, so X settled slowly after power-up and could keep part of the last frame through a reset (design notes). Over the 40-seed runs every seed now keeps at least 1.51 clocks between the last comparator bias settling and the first trim decision (doc/offset_seeds.rst).

The open items, with their reasons, are in signoff/pending, which CI prints. The design failures met on the way are in the design notes, and the reviews in the design review, both under doc/.

![The channel at tt: power-up calibration, one 3.0 nA frame and the ramp](doc/channel_tt.png)

The plot comes from `make channel-plot` (the channel bench at tt, extracted blocks).

| pixel | comparator core | trim array |
|---|---|---|
| ![pixel](doc/pixel_layout.png) | ![comparator core](doc/comparator_layout.png) | ![trim array](doc/trim_layout.png) |

## Running it

On a fresh machine with the tools below, from the project's root:

```
make channel-plot   # the channel at typical, with cal_sar in the loop; writes doc/channel_tt.png
make layout         # the drawn blocks, as GDS under build/layout/
make test           # the measurement tests, then signoff run on every configuration in signoff/
make crossings      # every block's shortest bench at the four crossings, outside CI
make offset-seeds   # 40 mismatch seeds of the offset bench at each locked corner, outside CI
```

`make test` runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending, the list of rows and parts that are not met or not built yet. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF OPEN, because the rows on the pending list are still open. `bash .ci/run` installs the Python packages and runs the same in CI.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs every bench at the locked corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog (with libvvp) | cal_sar, run inside ngspice through d_cosim |
| Magic, Netgen, KLayout | the layouts, their DRC, LVS and extraction (through signoff) |
| sky130A under PDK_ROOT | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy, pytest, matplotlib | the measurements, their tests, the plot |

## Layout of the repository

| folder | holds |
|---|---|
| circuit/ | one block a file: ctia, buffer, pixel, column, preamp, latch, comparator_core, trim_dac, comparator, sar_io, channel |
| layout/ | one Magic Tcl script a drawn block: pixel, comparator_core, trim_dac |
| crossings/ | the configuration of the four crossings, run outside CI |
| bench/ | one ngspice deck per bench, and the scripts of the command benches |
| rtl/ | cal_sar |
| measure/ | the Python measurements (INL fit, noise sum, trip-point search, channel check) |
| signoff/ | the locked copy of the limits, the configurations (the channel, and one for each drawn block) and the pending list |
| tests/ | tests of the measurements |
| doc/ | design review, design notes and plots |
