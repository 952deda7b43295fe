teapix datasheet
================

teapix is one readout channel of a short-wave infrared focal plane on SKY130 (sky130A), at one supply of 1.7 to 1.9 V from -40 to 85 C. A capacitive transimpedance amplifier integrates the detector current onto 12 fF for 2 us, and the pixel takes a time-delayed single-ended correlated double sample, as in "A Low-Noise and High-Integration Readout IC with Pixel-Level Single-Ended CDS for Short-Wave Infrared Focal Plane Arrays" (section 3.1): a series capacitor is clamped just after reset, a unity-gain buffer follows it, and a second switch samples the difference onto a hold capacitor 2.0 us later. A row-selected source follower drives the 1 pF column. The column comparator compares the column with a single-slope ramp, and at power-up the SystemVerilog SAR cal_sar trims the comparator's offset through a 6-bit current DAC with a rounding unit, within 16 clocks. Every analog block is drawn in Magic, and every figure below comes from the extracted layout unless its source says otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD (analog and logic)
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Clock CLK
     - 10 MHz
   * - Detector on IN
     - 0 to 4.5 nA, 40 fF, 10 GOhm shunt, common DETCOM at 0.5 V
   * - CTIA reference VREF, CDS clamp VCL
     - 0.40 V and 0.72 V, through 1 kOhm
   * - Bias currents IB_CTIA, IB_BUF, IB_COL, IB_CMP
     - 1.0, 0.5, 1.0 and 1.0 uA from VDD, rising with the supply
   * - Column load
     - 1 pF
   * - Ramp
     - single slope, 0.05 to 0.75 V in 5 mV steps, one a clock, through 1 kOhm

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high R and C) and fast_hot (ff, 1.9 V, 85 C, low R and C). The noise figures are taken at 85 C at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - one supply for the analog blocks and the logic
   * - IN
     - in
     - detector node; the photocurrent is drawn out of IN
   * - VREF, VCL
     - in
     - CTIA reference and CDS clamp level
   * - IB_CTIA, IB_BUF, IB_COL, IB_CMP
     - in
     - bias currents, mirrored inside each block
   * - CLK
     - in
     - 10 MHz clock of the comparator's latch and of cal_sar
   * - RST, FB, SH1, SH2, RSEL
     - in
     - pixel phases, RST and FB with 5 ns of non-overlap
   * - RAMP
     - in
     - single-slope ramp
   * - COL
     - out
     - column CDS voltage
   * - DOUT
     - out
     - comparator decision, high when COL is above RAMP, valid from the falling clock edge to the next one
   * - CAL_DONE
     - out
     - calibration finished
   * - rst_n
     - in (cal_sar)
     - logic reset, released on the first rising clock edge after VDD passes 90 %

cal_sar connects to the channel through the logic interface (the kit's inv_1 and buf_2 cells):

.. list-table::
   :header-rows: 1

   * - cal_sar port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - clock and asynchronous reset
   * - dout
     - in
     - the comparator's decision through the interface's inverter
   * - trim[5:0]
     - out
     - trim code, 32 at reset, set one bit a clock from bit 5 down
   * - round
     - out
     - rounding unit in the ramp-side load, high during the search
   * - cal
     - out
     - CAL switch, the comparator's ramp input on the column, high during the search
   * - cal_done
     - out
     - high once the last bit is set; the code then holds until the next reset

Timing
------

Power-up is the start of the supply ramp (0.3 us on the testbench). rst_n is released on the first rising clock edge after VDD reaches 90 %, cal_sar waits five clocks for the comparator's bias and then decides one bit a clock, and CAL_DONE rises 14.02 clocks after power-up at every corner. During calibration the pixel is held in reset with SH1, SH2 and RSEL closed, so both comparator inputs sit at the column reset level.

One frame, in 100 ns clocks from the start of reset:

.. list-table::
   :header-rows: 1

   * - Clock
     - Event
   * - 0 to 5
     - RST high: auto-zero, Cint preset to VREF, SH1 clamps X to VCL
   * - 5
     - RST falls, and FB closes 5 ns later, so integration starts
   * - 6
     - SH1 opens, and X holds the reset level
   * - 22
     - SH2 and RSEL close, and C2 follows the buffer
   * - 26
     - SH2 opens, 20 clocks after SH1, and C2 holds the CDS level
   * - 28
     - the next frame's reset may start
   * - 32 on
     - the ramp runs and DOUT falls once, where the ramp passes the column

C2 holds the frame while the next one integrates, so the readout may overlap integration until the next frame's SH2 closes at clock 22. The held column moves when the next frame's reset starts, most for a dark frame, and again while the next frame integrates, most for a bright frame, so a readout that overlaps the next frame reads a level a few mV from the held one.

Performance
-----------

Each row is the worst over the locked corners, and its limit is the specification's or, where marked, the project's own. "Extracted" means the drawn pixel, column source, comparator core, trim array and logic interface extracted with capacitance only. The runs are named below the tables.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Run
   * - CDS integral nonlinearity, 0 to 4.5 nA, 2 us onto 12 fF (% FS)
     - at most 1
     - 0.305
     - 0.321
     - 0.237
     - extracted
     - CI
   * - CDS move for a VREF shift of +20 mV and -20 mV (mV)
     - at most 1
     - 0.187
     - 0.105
     - 0.366
     - extracted
     - CI
   * - Dark read noise on the column at 85 C, photon shot noise excluded (mV rms)
     - at most 1.0, stretch 0.6
     - 0.510
     - 0.467
     - 0.559
     - extracted, estimate from .noise and the sampled kT/C terms
     - CI
   * - The same, input-referred (e-)
     - none
     - 110
     - 120
     - 99
     - extracted, estimate
     - CI
   * - CTIA phase margin while integrating (deg)
     - at least 55
     - 87.9
     - 87.4
     - 88.4
     - schematic CTIA with the detector and its loads
     - CI
   * - CDS buffer phase margin (deg)
     - at least 55
     - 81.0
     - 82.8
     - 79.7
     - schematic buffer with SH2 and C2
     - CI
   * - Comparator offset after calibration, worse of the reset and full-scale levels (mV)
     - at most 1.5
     - 0.172
     - 0.306
     - 0.159
     - extracted, with cal_sar in ngspice
     - CI
   * - The same, worst of 12 mismatch seeds (mV)
     - at most 1.5 (slow_cold and fast_hot: the project's own)
     - 0.508
     - 0.549
     - 1.020
     - extracted, with cal_sar in ngspice
     - CI
   * - The same, worst of 40 mismatch seeds (mV)
     - at most 1.5
     - 0.664
     - 0.617
     - 1.230
     - extracted, with cal_sar in ngspice
     - seeds
   * - The same, 1,000 columns drawn from the 40 seeds' spreads (mV)
     - at most 1.5
     - 0.737
     - 0.647
     - 1.250
     - model, with cal_sar in Icarus
     - spread
   * - Pre-trim offset sigma, 12 seeds at tt (mV)
     - stretch: at most 5
     - 7.05
     -
     -
     - extracted
     - CI
   * - Pre-trim offset sigma, 40 seeds (mV)
     - stretch: at most 5
     - 4.92
     - 4.86
     - 5.01
     - extracted
     - seeds
   * - Trim span, the smaller excursion from mid-code (mV)
     - at least 25
     - 36.3
     - 34.7
     - 41.7
     - extracted
     - CI
   * - Trim LSB (mV)
     - none
     - 1.17
     - 1.12
     - 1.34
     - extracted
     - CI
   * - Calibration time from power-up (clocks)
     - at most 16
     - 14.02
     - 14.02
     - 14.02
     - extracted, with cal_sar in ngspice
     - CI
   * - Whole channel works: calibrates, integrates, samples and decides
     - 1
     - 1
     - 1
     - 1
     - extracted, with cal_sar in ngspice
     - CI
   * - Power after calibration, analog blocks, interface cells and bias currents (uW)
     - at most 110, at tt
     - 107.27
     -
     -
     - extracted, the logic not simulated
     - CI
   * - Power of cal_sar after calibration (uW)
     - none
     - 0.259
     -
     -
     - the stock flow's routed netlist, OpenSTA at tt
     - CI
   * - Model against transistors on the CDS output, worst of 10 points (mV)
     - at most 4, at tt
     - 0.260
     - 1.125
     - 0.247
     - model against the extracted pixel and column
     - CI (tt), records
   * - Frame after a different frame against one after a like frame (mV)
     - at most 0.5 (the project's own)
     - 0.233
     - 0.082
     - 0.124
     - extracted
     - CI
   * - Preamp gain at the column reset level
     - at least 4 (the project's own)
     - 6.98
     - 8.42
     - 5.52
     - extracted
     - CI
   * - Preamp pair's saturation margin at the reset and full-scale columns (mV)
     - none
     - 248, 500
     - 315, 523
     - 184, 490
     - extracted, upper figure
     - CI

The logic rows hold at one point, because no process corner bears on RTL, and the stock flow times its own slow and fast corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
     - Run
   * - Failures of cal_sar's self-checking bench around the comparator model
     - 0
     - 0 of 1641 checks
     - RTL in Icarus
     - CI
   * - Outputs still unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - CI
   * - Violations after detailed routing
     - 0
     - 0
     - stock OpenROAD flow, sky130hd
     - CI
   * - Worst setup slack, slow and fast corners with a 5 % derate (ns)
     - at least 0
     - 2.368 (slow)
     - routed, extracted parasitics
     - CI
   * - Worst hold slack, slow and fast corners with a 5 % derate (ns)
     - at least 0
     - 0.244 (fast)
     - routed, extracted parasitics
     - CI

The runs:

- CI: the `signoff run` of every configuration that ``bash .ci/run`` made on a clean clone of 1d0c8d7, with an empty HOME (green, 16 min 7 s, every configuration SIGNOFF PASS).
- seeds: ``make offset-seeds`` on d9accfa (doc/offset_seeds.rst), whose circuits are those of this revision.
- spread: ``make offset-spread`` (doc/offset_spread.rst), from the runs of ``make offset-seeds``.
- records: ``make model-records`` (doc/model_records.rst).

The read noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The terms ahead of the SH1 sample are bracketed between the CDS weight on the held node's spectrum and on X's, and the table gives the high end; the low end is 0.482, 0.440 and 0.532 mV.

The power row is simulated with cal_sar in d_cosim, whose own power is not simulated, so the stock flow's figure for cal_sar is given beside it. cal_sar stops its registers' clock with the kit's clock gate once CAL_DONE is high, and the channel with its logic takes 107.53 uW at tt after calibration.

The stretch row on the pre-trim offset sigma is missed on the 12 seeds of the CI run and met over 40 seeds at tt and slow_cold, at 5.01 mV at fast_hot. It gates nothing.

Crossings
---------

Each block's shortest bench also ran once at five crossings inside the specification's ranges: ss at -40 C and 1.9 V, ff at 85 C and 1.7 V, ss at -40 C and 1.7 V with low R and C, ff at 85 C and 1.9 V with high R and C, and ff at -40 C and 1.7 V with high R and C, where the trim span is least. Every row holds there but the power row, which applies at tt alone. The least trim span is 30.0 mV, and at least 25.74 mV over 40 seeds. At ff, 85 C and 1.7 V the full-scale column comes 48.5 mV below the top of its window (VDD - 1.05 V, taken from the comparator pair's threshold at -40 C), against the 50 mV that the design review asks. The pair keeps 482 mV of saturation margin there, so no row is missed. The table is in doc/crossings.rst.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Own row
     - Limit
     - Worst
   * - pixel
     - 1465.5
     - CDS INL of the drawn pixel on its column (% FS)
     - at most 1
     - 0.373 (slow_cold)
   * - column source
     - 187.9
     - fall of the sink current from a 0.65 V to a 0.10 V column (%)
     - at most 15
     - 11.9 (slow_cold)
   * - comparator core
     - 15425.8
     - wrong decisions 3 mV either side of the column
     - 0
     - 0
   * - trim array
     - 4049.4
     - worst code step less one mean step, 12 seeds at tt (LSB)
     - at most 0.5
     - 0.360
   * - logic interface
     - 93.0
     - longest delay, logic edge to pin and back (ns)
     - at most 1
     - 0.199 (slow_cold)
   * - cal_sar
     - 2727.97 (die, 52.23 um x 52.23 um)
     - routed by the stock flow, 82 cells
     -
     -

The pixel is about 53 um x 27.6 um against the 15 um x 15 um aim. Areas are reported, not gated.

Plots
-----

The channel at tt: power-up calibration, one 3.0 nA frame and the ramp (``make channel-plot``, extracted blocks, cal_sar in ngspice).

.. image:: channel_tt.png

The CDS transfer on transistors and the model, and the model's fine linearity sweep with its residual against the least-squares line (``make model-records``).

.. image:: cds_transfer.png

.. image:: model_inl.png

The read-noise terms at 85 C, high end of the bracket (``make plots``, extracted).

.. image:: noise_terms.png

The offset before and after trim over 1,000 model columns a corner (``make offset-spread``).

.. image:: offset_spread.png

The trim array's transfer and its code steps at the three corners (``make plots``, extracted trim array, no mismatch).

.. image:: trim_transfer.png

Layouts
-------

The drawn blocks and cal_sar's routed layout from the stock flow (``make plots``; wells, diffusion, poly, local interconnect and the first two metals).

.. list-table::

   * - .. image:: pixel_layout.png
     - .. image:: comparator_layout.png
   * - pixel
     - comparator core
   * - .. image:: trim_layout.png
     - .. image:: column_layout.png
   * - trim array
     - column source
   * - .. image:: sar_io_layout.png
     - .. image:: cal_sar_layout.png
   * - logic interface
     - cal_sar
