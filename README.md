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

The datasheet, doc/datasheet.rst, gives every figure of the specification with its limit, corner, source and run, the ports and the timing, and the plots. Every block is drawn in Magic: the pixel, the column source, the comparator core (preamp with its CAL switch, and the latch), the trim array and the logic interface (a row of the kit's cells). Every bench but the CTIA and buffer loop probes simulates their extracted netlists (capacitance only), and signoff's table names them. Every figure below is the worst over the locked corners (tt, slow_cold, fast_hot). The rows are from the `signoff run` that `.ci/run` made on a clean clone of 1d0c8d7 (green, 16 min 7 s on 8 cores, every configuration SIGNOFF PASS and the four planted faults of the channel's configuration caught). The 40-seed figures are from `make offset-seeds` on the same circuits (doc/offset_seeds.rst), whose seeds 1 to 12 are the seeds of the mismatch rows. The noise figure is an estimate from .noise plus the sampled kT/C terms, not a transient measurement, and it is the high end of a bracket on how the buffer filters the first sample.

| row | limit | figure | where | status |
|---|---|---|---|---|
| CDS INL, 0 to 4.5 nA, 2 us onto 12 fF | at most 1 % FS | 0.32 % | slow_cold | met (extracted) |
| CDS move for a VREF shift of ±20 mV | at most 1 mV | 0.37 mV | fast_hot | met (extracted) |
| dark read noise at 85 C | at most 1.0 mV rms | 0.56 mV | fast_hot | met (extracted pixel, estimate; 0.53 mV at the bracket's low end; 99 to 120 e- input-referred) |
| stretch: dark read noise | at most 0.6 mV rms | 0.56 mV | fast_hot | met (stretch) |
| CTIA phase margin while integrating | at least 55 deg | 87.4 deg | slow_cold | met (schematic CTIA) |
| CDS buffer phase margin | at least 55 deg | 79.7 deg | fast_hot | met (schematic buffer) |
| frame after a different frame against a like one (the project's own row) | at most 0.5 mV | 0.23 mV | tt | met (extracted) |
| offset after calibration, reset and full-scale levels | at most 1.5 mV | 0.31 mV | slow_cold | met (extracted) |
| the same, 12 mismatch seeds at tt | at most 1.5 mV | 0.51 mV | tt, seed 4 | met (extracted) |
| the same, 12 seeds at fast_hot (the project's own row) | at most 1.5 mV | 1.02 mV | fast_hot, seed 7 | met (extracted); 1.23 mV over 40 seeds, 1.25 mV over 1,000 model columns |
| the same, 12 seeds at slow_cold (the project's own row) | at most 1.5 mV | 0.55 mV | slow_cold, seed 9 | met (extracted) |
| stretch: pre-trim offset sigma, 12 seeds at tt | at most 5 mV | 7.05 mV | tt | missed (stretch, gates nothing); 4.92 mV over the 40 seeds at tt |
| trim span from mid-code | at least 25 mV | 34.7 mV | slow_cold | met (extracted); 30.0 mV at its worst point, ff, 1.7 V, -40 C, and at least 25.74 mV over the 40-seed runs there |
| calibration time from power-up | at most 16 clocks | 14.02 clocks | every corner | met (extracted, with cal_sar) |
| whole channel works, tt and every corner | 1 | 1 | every corner | met (extracted, with cal_sar) |
| power per channel at tt after calibration | at most 110 uW | 107.3 uW | tt | met (extracted; cal_sar's own power, not simulated in d_cosim, is 0.26 uW from the stock flow, so the channel takes 107.5 uW) |
| preamp gain at the reset level (the project's own row) | at least 4 | 5.52 | fast_hot | met (extracted); over 40 seeds a corner within 0.947 to 1.077 of nominal |
| preamp settling before a decision (the project's own row) | 0 wrong | 0 | every corner | met (extracted); 0 wrong on every one of the 40 seeds a corner |
| real-number model against transistors on the CDS output | at most 4 mV | 0.26 mV | tt | met (model against the extracted pixel and column); 1.13 and 0.25 mV at slow_cold and fast_hot (doc/model_records.rst) |
| cal_sar's self-checking bench, around the comparator model | 0 failures | 0 of 1641 checks | RTL | met (Icarus) |
| cal_sar's reset test | 0 unknown outputs | 0 | RTL | met (Icarus) |
| cal_sar through the stock flow: violations after routing | 0 | 0 | sky130hd | met |
| setup and hold slack, slow and fast with a 5 % derate | at least 0 ns | 2.37 ns and 0.24 ns | slow (setup), fast (hold) | met (routed, extracted parasitics) |

The stretch row's pre-trim sigma depends on which parts seeds 1 to 12 draw, and every change in a netlist's device order draws other parts. Drawing the column source and the interface moved it from 3.84 to 7.05 mV with no change to the comparator, while the 40 seeds at each corner give 4.86 to 5.01 mV (5.01 mV at fast_hot).

The drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, each with one row on the block alone, in the same CI run. Their areas are reported, not gated: the pixel 1465.5 um2 (about 53 um x 27.6 um, against the 15 um x 15 um aim), the column source 187.9 um2, the comparator core 15425.8 um2, the trim array 4049.4 um2 and the interface 93.0 um2. The column source sinks 11.3 to 11.9 % less at a 0.10 V column than at 0.65 V (row column_droop, at most 15 %), and the interface's longest delay is 0.20 ns (row sar_io_delay, at most 1 ns). The crossings are recorded in doc/crossings.rst, where every row holds but the tt-only power row, and the column's margin to its window at ff, 85 C, 1.7 V is 48.5 mV against the 50 mV that the design review asks.

IN, the integrator's virtual ground, runs on metal4 inside a VSS shield, and SH2 samples for four clocks with RSEL, so a dark frame after a full-scale frame reads within 0.23 mV of a dark frame after a dark one (memory bench), against 6 to 9 mV with the first drawing. C2 still holds one frame while the next integrates, so the readout may overlap integration until the next frame's SH2 closes at clock 22. HOLD still couples to the nodes that the next reset moves, so the held column of a 3.0 nA frame moves 2.1 to 3.1 mV when the next frame's reset starts (channel bench). A dark frame's column moves more, so the move is not proportional to the signal. Both are described in the design notes.

The open items, with their reasons, are in signoff/pending, which CI prints. The design failures met on the way are in the design notes, and the reviews in the design review, both under doc/.

![The channel at tt: power-up calibration, one 3.0 nA frame and the ramp](doc/channel_tt.png)

The plot comes from `make channel-plot` (the channel bench at tt, extracted blocks).

| pixel | comparator core | trim array |
|---|---|---|
| ![pixel](doc/pixel_layout.png) | ![comparator core](doc/comparator_layout.png) | ![trim array](doc/trim_layout.png) |

| column source | logic interface |
|---|---|
| ![column source](doc/column_layout.png) | ![logic interface](doc/sar_io_layout.png) |

## Running it

On a fresh machine with the tools below, from the project's root:

```
make channel-plot   # the channel at typical, with cal_sar in the loop; writes doc/channel_tt.png
make layout         # the drawn blocks, as GDS under build/layout/
make test           # the measurement tests, then signoff run on every configuration in signoff/
make crossings      # every block's shortest bench at the five crossings, outside CI
make offset-seeds   # 40 mismatch seeds of the offset bench at each locked corner and the span's worst point, outside CI
make offset-spread  # 1,000 model columns a corner with cal_sar, drawn from the 40-seed offset runs; writes doc/offset_spread.rst
make model-records  # the model bench at each locked corner and the model's fine linearity sweep; writes doc/model_records.rst
make plots          # the noise terms, the trim transfer and the layouts as PNGs under doc/
```

`make offset-spread` reads the 40-seed runs that `make offset-seeds` leaves under build/signoff, and on a fresh clone makes them first, which takes about an hour on 8 cores with JOBS=8.

`make test` runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending, the list of rows and parts that are not met or not built yet. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Every configuration of this revision ends SIGNOFF PASS, and the pending list holds only a fault of signoff itself, marked 'tool:', that no bench of this revision meets. `bash .ci/run` checks for the tools, installs the Python packages and runs the same in CI.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs every bench at the locked corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog (with libvvp) | cal_sar, run inside ngspice through d_cosim; the real-number model and the logic bench |
| Yosys, OpenROAD and OpenROAD-flow-scripts under FLOW_HOME | cal_sar through the stock sky130hd flow (the flow bench) |
| Magic, Netgen, KLayout | the layouts, their DRC, LVS and extraction (through signoff) |
| sky130A under PDK_ROOT | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy, pytest, matplotlib | the measurements, their tests, the plots |

## Layout of the repository

| folder | holds |
|---|---|
| circuit/ | one block a file: ctia, buffer, pixel, column, preamp, latch, comparator_core, trim_dac, comparator, sar_io, channel |
| layout/ | one Magic Tcl script a drawn block: pixel, column, comparator_core, trim_dac, sar_io |
| crossings/ | the configuration of the five crossings, run outside CI |
| bench/ | one ngspice deck per bench, and the scripts of the command benches |
| rtl/ | cal_sar |
| model/ | the real-number SystemVerilog model: ctia, cds, column, comparator, the channel top and the sweep testbench |
| flow/ | config.mk and the SDC of cal_sar for the stock flow |
| measure/ | the Python measurements (INL fit, noise sum, trip-point search, channel check, model fits, offset spread, logic and flow report readers) |
| signoff/ | the locked copy of the limits, the configurations (the channel, and one for each drawn block) and the pending list |
| tests/ | tests of the measurements, and the planted faults under tests/faults/ |
| doc/ | the datasheet, design review, design notes, the records and their plots |
