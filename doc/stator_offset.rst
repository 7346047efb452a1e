Offset with unequal stator parasitics
=====================================

.. This file is written by doc/stator_offset.py from the run folder of make stator-offset.

These figures come from `make stator-offset` of 2026-12-23 on commit 3a5b0e8. It runs `signoff sim signoff/hosta_charge.toml offset --samples 0 --at stator_split=0.0,0.1p,0.2p` at the five corners, so every run is the nominal channel at ΔC = 0, with the four core cells extracted and no mismatch. A split of 0.1 pF puts 1.1 pF on stp and 0.9 pF on stn, and 0.2 pF puts 1.2 pF and 0.8 pF. Offsets are in fF of ΔC. The last two columns give the input common-mode step Δvicm that each offset change implies through −ΔCstator·Δvicm/(2·vr), with ΔCstator = Cstp − Cstn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Equal (1.0 and 1.0 pF)
     - 1.1 and 0.9 pF
     - 1.2 and 0.8 pF
     - Δvicm from 1.1 and 0.9 pF
     - Δvicm from 1.2 and 0.8 pF
   * - tt
     - tt, 1.80 V, 27 °C, cap typical
     - +0.001 fF
     - +0.344 fF
     - +0.686 fF
     - -3.1 mV
     - -3.1 mV
   * - ss_cold
     - ss, 1.62 V, −40 °C, cap high
     - +0.001 fF
     - +3.295 fF
     - +6.593 fF
     - -29.6 mV
     - -29.7 mV
   * - ss_hot
     - ss, 1.62 V, 105 °C, cap high
     - +0.001 fF
     - +3.291 fF
     - +6.581 fF
     - -29.6 mV
     - -29.6 mV
   * - ff_cold
     - ff, 1.98 V, −40 °C, cap low
     - +0.001 fF
     - -2.892 fF
     - -5.788 fF
     - +26.0 mV
     - +26.0 mV
   * - ff_hot
     - ff, 1.98 V, 105 °C, cap low
     - +0.001 fF
     - -2.934 fF
     - -5.871 fF
     - +26.4 mV
     - +26.4 mV
