INL in both sweep orders
========================

.. This file is written by doc/inl_order.py from the run folder of make inl-order.

These figures come from `make inl-order` of 2026-12-24 on commit be9d70f-dirty. It runs the inl testbench of signoff/hosta_charge.toml at the five corners in both ranges, once with ΔC stepped from minus to plus full scale (forward, as the inl row runs it) and once from plus to minus full scale (reverse), with no mismatch. Anything that drifts over the run enters the two orders with opposite signs, and a static curve enters both alike. The static INL is the INL of the mean of the two outputs at each ΔC, and the drift column is the largest half difference of the two orders after its own endpoint line. Every figure is in % of the output at full scale.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Conditions
     - Forward
     - Reverse
     - Static
     - Drift
   * - low, ±200 fF
     - tt
     - tt, 1.80 V, 27 °C, cap typical
     - 0.0096 %
     - 0.0094 %
     - 0.0026 %
     - 0.0085 %
   * - low, ±200 fF
     - ss_cold
     - ss, 1.62 V, −40 °C, cap high
     - 0.0060 %
     - 0.0060 %
     - 0.0013 %
     - 0.0053 %
   * - low, ±200 fF
     - ss_hot
     - ss, 1.62 V, 105 °C, cap high
     - 0.0039 %
     - 0.0039 %
     - 0.0030 %
     - 0.0010 %
   * - low, ±200 fF
     - ff_cold
     - ff, 1.98 V, −40 °C, cap low
     - 0.0330 %
     - 0.0329 %
     - 0.0138 %
     - 0.0275 %
   * - low, ±200 fF
     - ff_hot
     - ff, 1.98 V, 105 °C, cap low
     - 0.0081 %
     - 0.0082 %
     - 0.0009 %
     - 0.0081 %
   * - high, ±400 fF
     - tt
     - tt, 1.80 V, 27 °C, cap typical
     - 0.0172 %
     - 0.0174 %
     - 0.0057 %
     - 0.0143 %
   * - high, ±400 fF
     - ss_cold
     - ss, 1.62 V, −40 °C, cap high
     - 0.0089 %
     - 0.0089 %
     - 0.0027 %
     - 0.0074 %
   * - high, ±400 fF
     - ss_hot
     - ss, 1.62 V, 105 °C, cap high
     - 0.0029 %
     - 0.0027 %
     - 0.0012 %
     - 0.0017 %
   * - high, ±400 fF
     - ff_cold
     - ff, 1.98 V, −40 °C, cap low
     - 0.0562 %
     - 0.0561 %
     - 0.0240 %
     - 0.0468 %
   * - high, ±400 fF
     - ff_hot
     - ff, 1.98 V, 105 °C, cap low
     - 0.0144 %
     - 0.0147 %
     - 0.0042 %
     - 0.0131 %
