Crossings
=========

.. This file is written by crossings/table.py from the run folder of make crossings.

These figures come from `make crossings` of 2026-12-23 on commit 61cc01f, which runs `signoff sim crossings/crossings.toml` on the block benches and the channel bench at the crossings of the specification's ranges that no locked corner holds. Drawn cells are simulated extracted, as in signoff/hosta_charge.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, supply, temperature, passives
   * - ss_caplow_cold
     - ss, 1.62 V, −40 °C, cap low
   * - ss_caplow_hot
     - ss, 1.62 V, 105 °C, cap low
   * - ff_low_cold
     - ff, 1.62 V, −40 °C, cap low
   * - ff_low_hot
     - ff, 1.62 V, 105 °C, cap low
   * - ff_caphigh_cold
     - ff, 1.98 V, −40 °C, cap high
   * - ff_caphigh_hot
     - ff, 1.98 V, 105 °C, cap high

Rows
----

The table below is signoff's own table of the rows at these crossings. gain_tt and cap_values are typical-corner rows, so the cap corners put them out of their limits by design.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Sensitivity, differential output per fF of ΔC, typical | at least 2.28, at most 2.52 | 2.6976 | mV/fF | ff_low_cold | 2.2121 | 2.6976 | missed on the schematic |
   | Sensitivity, differential output per fF of ΔC | at least 2, at most 2.9 | 2.6976 | mV/fF | ff_low_cold | 2.2121 | 2.6976 | met on the schematic |
   | Differential phase margin with the phase-2 load | at least 60 | 88.214 | deg | ff_low_cold | 88.214 | 88.717 | met on the schematic |
   | CMFB phase margin with the phase-2 load | at least 50 | 81.401 | deg | ss_caplow_cold | 81.401 | 90.21 | met on the schematic |
   | Supply power from vdd, vr and ibias | at most 1 | 0.32665 | mW | ff_caphigh_hot | 0.23698 | 0.32665 | met on the schematic |
   | Differential phase margin in the reset phase, through the virtual-ground switch | at least 45 | 81.778 | deg | ss_caplow_cold | 81.778 | 83.792 | met on the schematic |
   | Lowest input-pair gm over an input common mode of 0.82 V to 1.0 V, against gm at 0.90 V | at least 0.8 | 0.97279 |  | ss_caplow_cold | 0.97279 | 0.98345 | met |
   | Bootstrapped switch on-resistance over nodes of 0.55 V to 1.25 V | at most 500 | 366.08 | ohm | ss_caplow_hot | 145.46 | 366.08 | met |
   | Mass and reference drive error 200 ns after p1 falls, 0.01 % of vr | at most 90 | 7.0388 | uV | ff_caphigh_hot | 1.5712 | 7.0388 | met on the schematic |
   | Mass rise, 10 % to 90 % | at most 20 | 5.544 | ns | ss_caplow_hot | 2.4295 | 5.544 | met on the schematic |
   | Reference fall, 10 % to 90 % | at most 20 | 6.5892 | ns | ss_caplow_hot | 2.8745 | 6.5892 | met on the schematic |
   | Mass rise against reference fall at 50 % | at least -5, at most 5 | -1.2542 | ns | ff_caphigh_hot | -1.2542 | -0.9712 | met on the schematic |
   | Largest gate-oxide voltage of the ten switches and two drivers in the channel, less vdd, over the last cycle | at most 20 | 15.31 | mV | ss_caplow_cold | 9.7639 | 15.31 | met on the schematic |
   | Non-overlap gap from p1 falling to p2 rising | at least 5, at most 30 | 8.7958 | ns | ff_caphigh_cold | 8.7958 | 23.916 | met on the schematic |
   | Non-overlap gap from p2 falling to p1e rising | at least 5, at most 30 | 8.8692 | ns | ff_caphigh_cold | 8.8692 | 18.924 | met on the schematic |
   | p1e falls before p1 | at least 1 | 2.5132 | ns | ff_caphigh_cold | 2.5132 | 5.5558 | met on the schematic |
   | Sample strobe falls before p2 falls | at least 2, at most 6 | 5.0112 | ns | ss_caplow_cold | 3.005 | 5.0112 | met on the schematic |
   | C2, C2X and Cref against 750 fF, 750 fF and 1 pF | at most 1 | 13.441 | % | ff_caphigh_cold | 12.532 | 13.441 | missed |
   | Sensitivity in the high range, half of the gain row's band | at least 1, at most 1.45 | 1.3577 | mV/fF | ss_caplow_cold range=1 | 1.1018 | 1.3577 | met on the schematic |
   | Largest gate-oxide voltage of the ten switches and two drivers, less vdd, in the high range | at most 20 | 15.655 | mV | ss_caplow_cold range=1 | 9.8305 | 15.655 | met on the schematic |
   | Worst misalignment of the edges of every complementary clock pair, high range | at most 50 | 43.386 | ps | ff_low_cold range=1 | 15.031 | 43.386 | met on the schematic |
   | Sensitivity at 125 kS/s and 2.5 µA, the slowest rate | at least 2, at most 2.9 | 2.6965 | mV/fF | ff_low_cold ibias=2.5u period=8u | 2.2112 | 2.6965 | met on the schematic |
   | Supply power from vdd, vr and ibias at 125 kS/s and 2.5 µA | at most 0.1 | 0.09162 | mW | ff_caphigh_hot ibias=2.5u period=8u | 0.058874 | 0.09162 | met on the schematic |

Block figures
-------------

ota_cm
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - gm_0p90_us
     - 653
     - 494
     - 660.4
     - 499.2
     - 660.5
     - 499
   * - gm_ratio_min
     - 0.9728
     - 0.9809
     - 0.9791
     - 0.9835
     - 0.9793
     - 0.9834

ota_ac
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - idd_ua
     - 133
     - 140
     - 133.2
     - 140
     - 139.3
     - 144.3
   * - gain_db
     - 78.42
     - 75.95
     - 77.68
     - 75.31
     - 78.49
     - 76.69
   * - gain_swing_db
     - 76.8
     - 70.84
     - 76.19
     - 70.92
     - 77.87
     - 74.46
   * - ugf_mhz
     - 22.95
     - 17.38
     - 23.25
     - 17.59
     - 18.68
     - 14.1
   * - ota_pm_deg
     - 77.7
     - 78.96
     - 77.79
     - 79.12
     - 80.95
     - 81.74
   * - cs_ff
     - 91.48
     - 95.31
     - 95.26
     - 95.32
     - 123.2
     - 123.2
   * - cmfb_rc_ns
     - 23.72
     - 0.4477
     - 2.752
     - 0.1545
     - 0.172
     - 0.08414
   * - idd_off_ua
     - 4.086e-05
     - 0.0007902
     - 4.101e-05
     - 0.001032
     - 5.283e-05
     - 0.001132

switch_ron
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - ron_max_ohm
     - 268.3
     - 366.1
     - 180.5
     - 281.6
     - 145.5
     - 224.3
   * - on_ns
     - 2.058
     - 1.776
     - 1.329
     - 1.227
     - 0.8293
     - 0.8448
   * - off_ns
     - 0.4725
     - 0.5182
     - 0.3837
     - 0.4205
     - 0.2836
     - 0.3189
   * - oxide_max_v
     - 1.626
     - 1.625
     - 1.626
     - 1.625
     - 1.985
     - 1.985
   * - injection_fc
     - -3.521
     - -3.334
     - -4.528
     - -3.785
     - -6.852
     - -5.237

driver
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - rise_ns
     - 3.904
     - 5.077
     - 2.976
     - 3.827
     - 2.41
     - 3.281
   * - fall_ns
     - 4.734
     - 6.4
     - 3.662
     - 4.812
     - 3.429
     - 4.7
   * - skew_ns
     - -0.5809
     - -0.6673
     - -0.4746
     - -0.5677
     - -0.5239
     - -0.6084
   * - settle_ns
     - 17.15
     - 23.55
     - 12.91
     - 17.57
     - 12.7
     - 17.97
   * - oxide_max_v
     - 1.652
     - 1.633
     - 1.634
     - 1.631
     - 1.991
     - 1.99

phase
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - gap12_ns
     - 19.55
     - 23.92
     - 12
     - 17.68
     - 8.796
     - 15.98
   * - gap21_ns
     - 18.92
     - 18.92
     - 14.35
     - 13.73
     - 8.869
     - 10.39
   * - p1e_lead_ns
     - 5.556
     - 4.602
     - 3.788
     - 3.17
     - 2.513
     - 2.653
   * - strobe_lead_ns
     - 5.011
     - 4.702
     - 3.592
     - 3.504
     - 3.005
     - 3.005
   * - idd_ua
     - 1.603
     - 1.811
     - 1.646
     - 4.382
     - 2.372
     - 8.101

cap_values
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - c2p_ff
     - 656.4
     - 656.4
     - 656.4
     - 656.4
     - 850.8
     - 850.8
   * - c2n_ff
     - 656.4
     - 656.4
     - 656.4
     - 656.4
     - 850.8
     - 850.8
   * - crefp_ff
     - 875
     - 875
     - 875
     - 875
     - 1134
     - 1134
   * - crefn_ff
     - 875
     - 875
     - 875
     - 875
     - 1134
     - 1134

stability
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - pm_diff_deg
     - 88.72
     - 88.28
     - 88.21
     - 88.3
     - 88.34
     - 88.47
   * - pm_cm_deg
     - 81.4
     - 90.11
     - 88.91
     - 90.11
     - 90.04
     - 90.21
   * - pm_reset_deg
     - 81.78
     - 82.08
     - 81.9
     - 81.8
     - 83.79
     - 83.79

channel
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_caplow_cold
     - ss_caplow_hot
     - ff_low_cold
     - ff_low_hot
     - ff_caphigh_cold
     - ff_caphigh_hot
   * - sens_mv_ff
     - 2.697
     - 2.695
     - 2.698
     - 2.696
     - 2.213
     - 2.212
   * - power_mw
     - 0.237
     - 0.2487
     - 0.2374
     - 0.2534
     - 0.3041
     - 0.3266
   * - mass_rise_ns
     - 4.303
     - 5.544
     - 3.315
     - 4.214
     - 2.429
     - 3.193
   * - ref_fall_ns
     - 4.666
     - 6.589
     - 3.543
     - 4.839
     - 2.875
     - 4.246
   * - edge_skew_ns
     - -1.246
     - -1.246
     - -1.033
     - -0.9712
     - -1.218
     - -1.254
   * - drive_err_uv
     - 3.765
     - 5.786
     - 1.571
     - 4.214
     - 2.055
     - 7.039
   * - vicm_excursion_mv
     - 83.06
     - 67.49
     - 87.83
     - 68.78
     - 111.8
     - 79.71
