The channel at 250 kS/s
=======================

.. This file is written by doc/rates.py from the run folder of make rates.

These figures come from `make rates` of 2026-12-24 on commit be9d70f-dirty. It runs the channel, inl and settle testbenches of signoff/hosta_charge.toml at the five corners in both ranges with a clock of 250 kHz (period 4 µs) and ibias of 5 µA, halfway between the rates that the rows judge (500 kS/s and 125 kS/s), with no mismatch. A figure marked (out) lies outside the limit that its row sets at 500 kS/s.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Gain (mV/fF)
     - INL (% FS)
     - Settling (% FS)
     - Power (mW)
   * - low
     - tt
     - 2.433
     - 0.0142
     - 0.0063
     - 0.1395
   * - low
     - ss_cold
     - 2.208
     - 0.0052
     - 0.0060
     - 0.1190
   * - low
     - ss_hot
     - 2.208
     - 0.0038
     - 0.0163
     - 0.1261
   * - low
     - ff_cold
     - 2.694
     - 0.0390
     - 0.0228
     - 0.1530
   * - low
     - ff_hot
     - 2.693
     - 0.0177
     - 0.0261
     - 0.1742
   * - high
     - tt
     - 1.220
     - 0.0251
     - 0.0076
     - 0.1401
   * - high
     - ss_cold
     - 1.101
     - 0.0091
     - 0.0084
     - 0.1194
   * - high
     - ss_hot
     - 1.101
     - 0.0075
     - 0.0127
     - 0.1266
   * - high
     - ff_cold
     - 1.358
     - 0.0675
     - 0.0476
     - 0.1537
   * - high
     - ff_hot
     - 1.358
     - 0.0311
     - 0.0310
     - 0.1749

The corners are tt (tt, 1.80 V, 27 °C, cap typical); ss_cold (ss, 1.62 V, −40 °C, cap high); ss_hot (ss, 1.62 V, 105 °C, cap high); ff_cold (ff, 1.98 V, −40 °C, cap low); ff_hot (ff, 1.98 V, 105 °C, cap low).
