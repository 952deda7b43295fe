Crossings
=========

Each block's shortest bench was run once at the four crossings that the specification's ranges allow, outside CI, with the configuration crossings/teapix_crossings.toml (which adds these corners to signoff/teapix.toml). The supply crossings keep the passives of the locked corner of the same process, and the passive crossings swap them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - R and C
   * - ss_cold_1v9
     - ss
     - 1.9 V
     - -40 C
     - high
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_cold_1v7_low_rc
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_hot_1v9_high_rc
     - ff
     - 1.9 V
     - 85 C
     - high

The run was ``make crossings JOBS=8`` on the circuits and benches of this revision, with SH1 an nfet_01v8_lvt, 2026-12-23, with the pixel, the comparator core and the trim array extracted (capacitance only) and the CTIA and buffer benches on their schematics. The noise bench runs at 85 C at every corner, as its row does. The figures were read from the run's log and its spec/values.csv.

Results
-------

Every bench ran and every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_1v9
     - ff_hot_1v7
     - ss_cold_1v7_low_rc
     - ff_hot_1v9_high_rc
   * - CTIA phase margin, deg (at least 55)
     - 87.6
     - 88.4
     - 87.9
     - 88.0
   * - buffer phase margin, deg (at least 55)
     - 81.9
     - 80.1
     - 80.8
     - 81.6
   * - INL, % FS (at most 1)
     - 0.26
     - 0.19
     - 0.52
     - 0.18
   * - column margin to its window, mV (at least 50)
     - 59.7
     - 91.1
     - 57.2
     - 187.6
   * - least margin of OUT, X and Y, mV
     - 61.8 (Y)
     - 57.9 (Y)
     - 71.4 (Y)
     - 59.9 (Y)
   * - CDS move for ±20 mV of VREF, mV (at most 1)
     - 0.05
     - 0.27
     - 0.10
     - 0.19
   * - read noise at 85 C, mV rms (at most 1.0)
     - 0.42
     - 0.49
     - 0.49
     - 0.43
   * - read noise at 85 C, e- (at most 128, F5)
     - 123.0
     - 107.2
     - 107.0
     - 122.9
   * - offset after calibration, mV (at most 1.5)
     - 0.19
     - 0.16
     - 0.20
     - 0.14
   * - calibration, clocks (at most 16)
     - 14.02
     - 14.02
     - 14.02
     - 14.02
   * - bias settled before the first decision, clocks (at least 1)
     - 2.07
     - 2.29
     - 1.92
     - 2.40
   * - trim span, mV (at least 25)
     - 29.2
     - 32.8
     - 29.1
     - 33.3
   * - pair margin at the reset level, mV (at least 100)
     - 323
     - 178
     - 317
     - 185
   * - preamp gain at the reset level (at least 4)
     - 8.67
     - 5.44
     - 7.24
     - 6.38
   * - preamp gain at full scale
     - 8.91
     - 6.44
     - 7.42
     - 7.60
   * - settling test, decisions wrong of 2 (0)
     - 0
     - 0
     - 0
     - 0
   * - channel ok (1)
     - 1
     - 1
     - 1
     - 1
   * - channel power, uW
     - 111.6
     - 101.4
     - 94.4
     - 119.1

``make crossings`` exits with an error because signoff judges the power row at every crossing, where it reports 111.6 and 119.1 uW at 1.9 V as missed. The power row applies at tt alone, where the channel takes 105.7 uW. The pair margins are taken with 5 kT/q as the pair's saturation voltage, so they are upper figures (see the offset bench).
