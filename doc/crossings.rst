Crossings
=========

.. This file is written by crossings/table.py from the run folder of make crossings.

These figures come from `make crossings` of 2026-12-23 on commit 06884cb, which runs `signoff sim crossings/crossings.toml` on the block benches and the channel bench at the crossings of the specification's ranges that no locked corner holds. Drawn cells are simulated extracted, as in signoff/hosta_charge.toml.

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
   | Sensitivity, differential output per fF of ΔC, typical | at least 2.28, at most 2.52 | 2.6958 | mV/fF | ss_caplow_cold | 2.2119 | 2.6958 | missed on the schematic |
   | Sensitivity, differential output per fF of ΔC | at least 2, at most 2.9 | 2.6958 | mV/fF | ss_caplow_cold | 2.2119 | 2.6958 | met on the schematic |
   | Differential phase margin with the phase-2 load | at least 60 | 88.155 | deg | ff_low_cold | 88.155 | 88.646 | met on the schematic |
   | CMFB phase margin with the phase-2 load | at least 50 | 81.379 | deg | ss_caplow_cold | 81.379 | 90.218 | met on the schematic |
   | Supply power from vdd, vr and ibias | at most 1 | 0.32304 | mW | ff_caphigh_hot | 0.23634 | 0.32304 | met on the schematic |
   | Differential phase margin in the reset phase, through the virtual-ground switch | at least 45 | 80.925 | deg | ss_caplow_cold | 80.925 | 83.443 | met on the schematic |
   | Lowest input-pair gm over an input common mode of 0.82 V to 1.0 V, against gm at 0.90 V | at least 0.8 | 0.97279 |  | ss_caplow_cold | 0.97279 | 0.98345 | met |
   | Bootstrapped switch on-resistance over nodes of 0.55 V to 1.25 V | at most 500 | 366.08 | ohm | ss_caplow_hot | 145.46 | 366.08 | met |
   | Mass and reference drive error 200 ns after p1 falls, 0.01 % of vr | at most 90 | 6.71 | uV | ff_caphigh_hot | 1.5397 | 6.71 | met on the schematic |
   | Mass rise, 10 % to 90 % | at most 20 | 5.5645 | ns | ss_caplow_hot | 2.471 | 5.5645 | met on the schematic |
   | Reference fall, 10 % to 90 % | at most 20 | 6.5462 | ns | ss_caplow_hot | 2.8274 | 6.5462 | met on the schematic |
   | Mass rise against reference fall at 50 % | at least -5, at most 5 | -1.3705 | ns | ss_caplow_cold | -1.3705 | -1.0351 | met on the schematic |
   | Largest gate-oxide voltage of the six switches and two drivers in the channel, less vdd, over the last cycle | at most 20 | 18.042 | mV | ff_low_cold | 9.8397 | 18.042 | met on the schematic |
   | Non-overlap gap from p1 falling to p2 rising | at least 5, at most 30 | 8.6121 | ns | ff_caphigh_cold | 8.6121 | 23.401 | met on the schematic |
   | Non-overlap gap from p2 falling to p1e rising | at least 5, at most 30 | 8.789 | ns | ff_caphigh_cold | 8.789 | 18.793 | met on the schematic |
   | p1e falls before p1 | at least 1 | 2.4318 | ns | ff_caphigh_cold | 2.4318 | 5.3566 | met on the schematic |
   | Sample strobe falls before p2 falls | at least 2, at most 6 | 2.917 | ns | ff_caphigh_hot | 2.917 | 4.8777 | met on the schematic |
   | C2 and Cref against 750 fF and 1 pF | at most 1 | 13.534 | % | ff_caphigh_cold | 12.493 | 13.534 | missed |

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
     - 18.89
     - 23.4
     - 11.67
     - 17.42
     - 8.612
     - 15.81
   * - gap21_ns
     - 18.79
     - 18.74
     - 14.26
     - 13.63
     - 8.789
     - 10.31
   * - p1e_lead_ns
     - 5.357
     - 4.433
     - 3.651
     - 3.052
     - 2.432
     - 2.566
   * - strobe_lead_ns
     - 4.878
     - 4.557
     - 3.498
     - 3.403
     - 2.935
     - 2.917
   * - idd_ua
     - 1.264
     - 1.457
     - 1.305
     - 3.428
     - 1.944
     - 6.4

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
     - 657.1
     - 657.1
     - 657.1
     - 657.1
     - 851.5
     - 851.5
   * - c2n_ff
     - 657.1
     - 657.1
     - 657.1
     - 657.1
     - 851.5
     - 851.5
   * - crefp_ff
     - 875.1
     - 875.1
     - 875.1
     - 875.1
     - 1134
     - 1134
   * - crefn_ff
     - 875.1
     - 875.1
     - 875.1
     - 875.1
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
     - 88.65
     - 88.21
     - 88.16
     - 88.25
     - 88.29
     - 88.43
   * - pm_cm_deg
     - 81.38
     - 90.12
     - 88.92
     - 90.12
     - 90.05
     - 90.22
   * - pm_reset_deg
     - 80.93
     - 81.33
     - 81.43
     - 81.66
     - 83.29
     - 83.44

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
     - 2.696
     - 2.695
     - 2.696
     - 2.694
     - 2.212
     - 2.212
   * - power_mw
     - 0.2363
     - 0.248
     - 0.2367
     - 0.2517
     - 0.3031
     - 0.323
   * - mass_rise_ns
     - 4.36
     - 5.564
     - 3.336
     - 4.248
     - 2.471
     - 3.225
   * - ref_fall_ns
     - 4.567
     - 6.546
     - 3.497
     - 4.819
     - 2.827
     - 4.191
   * - edge_skew_ns
     - -1.37
     - -1.321
     - -1.123
     - -1.035
     - -1.258
     - -1.292
   * - drive_err_uv
     - 3.553
     - 5.227
     - 1.54
     - 4.08
     - 1.897
     - 6.71
   * - vicm_excursion_mv
     - 93.82
     - 73.37
     - 98.67
     - 76.51
     - 122.7
     - 88.04
