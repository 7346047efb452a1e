Design review
=============

This table follows the findings of the design review of the plan, and the cases of the second review of the plan. For each it gives the fix as built, the test or run that covers it, and what that run showed. "Whole run" is the `signoff run signoff/hosta_charge.toml` of 2026-12-23 on the schematic view, at tt, ss_cold, ss_hot, ff_cold and ff_hot, made on the circuits, benches and measurements of the commit that added this table. "Block run" is a `signoff sim signoff/hosta_charge.toml BENCH --corner CORNER` of one bench at one corner, on the same circuits and benches. No block is drawn yet, so nothing here was run on an extracted view.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 20 24

   * - #
     - Case
     - Severity
     - Fix as built
     - Test or run
     - What it showed
   * - 1
     - PMOS input pair off at vcm = 0.70 V
     - serious
     - The OTA has an NMOS input pair (six 6/0.75 µm units a side) folded into PMOS cascodes, and vcm is 0.9 V at inputs and outputs.
     - Row input_range (ota_cm bench, input common mode swept at ss_cold, gm printed). Every channel row at ss_cold.
     - Whole run: the lowest gm from 0.82 V to 1.0 V is 0.960 of gm at 0.90 V at ss_cold. At ss_cold the channel rows are met (inl 0.0065 % FS, settle 0.0083 % FS, gain 2.171 mV/fF, startup 10 cycles).
   * - 2
     - Plain transmission gates at mid-rail reach 80 kΩ to 460 kΩ at ss_cold
     - serious
     - Every switch on vcm, an output or the virtual grounds is a tg_switch whose NMOS gate rides on a 250 fF bootstrap capacitor tied to the driven terminal. The CMFB switches stay plain (R·C 0.29 ns at tt).
     - Row switch_ron (switch_ron bench, on-resistance over 0.55 V to 1.25 V at ss_cold and ff_hot). Settle and inl at ss_cold.
     - Whole run: 257 Ω at ss_cold and 229 Ω at ff_hot, against 500 Ω. Settle 0.0083 % FS and inl 0.0065 % FS at ss_cold. The same bench prints the largest gate-oxide voltage, 1.639 V at vdd 1.62 V and 1.987 V at vdd 1.98 V, which is above vdd during clock edges (see the deviations below).
   * - 3
     - PMOS pull-up from vr is too weak at −40 °C, the mass rises in about 1 µs
     - serious
     - The excitation_driver connects vr through a bootstrapped NMOS switch and vss through an NMOS switch, break-before-make.
     - Rows mass_edge, reference_edge, edge_skew and drive_settle of the channel bench at every corner, which also prints the input common-mode excursion. Block runs of the driver bench at ss_cold and ff_cold.
     - Whole run: mass rise at most 5.19 ns, reference fall at most 7.78 ns (both at ss_hot), skew −0.80 ns to +0.19 ns, drive error 200 ns after p1 falls at most 5.4 µV. The input common mode peaks 159 mV from its level at ss_cold (down to 0.746 V) and 104 mV at ff_cold, at the edges while the loop is open. The bench prints the peak, not its length, and no row judges it. Block runs: rise 4.58 ns and 2.06 ns, fall 5.71 ns and 2.62 ns, settling 19.0 ns and 9.1 ns at ss_cold and ff_cold.
   * - 4
     - The transfer equation left out the input common-mode step Δvicm
     - serious
     - The real-number model is to carry (vr − Δvicm) with Δvicm taken from a run at the same corner.
     - model_gain at every corner.
     - Not built yet. The model and its bench are open in the pending list (model, hosta_charge:spec:model_gain).
   * - 5
     - INL divided by the span reads half as large
     - serious
     - INL and settling error are shares of the differential output at ΔC = +200 fF (measure/inl.py, measure/settle.py).
     - `make test`: test_inl_known_bow with a bow of either sign, test_inl_is_share_of_positive_full_scale_not_span.
     - Both pass. A 0.48 mV error on a 480 mV full scale reads 0.1 % FS.
   * - 6
     - Largest swing and lowest β at the cap-low corners
     - serious
     - C2 is six units of 125 fF (750 fF), for 2.40 mV/fF at tt.
     - inl and gain at ff_cold and ff_hot. The crossing run of ss transistors with cap low at 1.62 V.
     - Whole run: inl 0.0345 % FS at ff_cold and 0.0262 % FS at ff_hot, gain 2.661 mV/fF at both. The OTA gain at abs(Vod) = 0.55 V is 74.3 dB in a block run of ota_ac at tt only. The crossing run has not been made (pending item crossings).
   * - 7
     - A 10 µm MIM unit is 206 fF, so Cref misses the sensor by 3 %
     - moderate
     - The unit is 7.76 µm square (125 fF), with C2 from 6 units and Cref from 8, and 26 dummies around them.
     - Row cap_values (cap_values bench at tt).
     - Whole run: the worst of C2P, C2N, CrefP and CrefN is 0.109 % from 750 fF and 1 pF.
   * - 8
     - Drivers switched by p2 move the mass while C2 is still connected
     - moderate
     - The excitation follows p1 (the mass driver from p1b, the reference driver from p1), so both drives move only inside the gaps.
     - Settle at ff_hot and ff_cold, read at the sample strobe (second case 1 below).
     - Whole run: settle 0.0348 % FS at ff_hot and 0.0096 % FS at ff_cold.
   * - 9
     - The reset-phase loop had no row and could ring through the switch resistance
     - moderate
     - The virtual-ground switch is at most 257 Ω (finding 2), and the reset-phase margin is the project's row pm_reset.
     - Row pm_reset (stability bench, Middlebrook injection in the reset configuration) at every corner.
     - Whole run: 81.8° at ss_cold, 81.8° at ff_cold, at least 81.8° everywhere. pm_diff is at least 86.3° and pm_cm at least 79.9°.
   * - 10
     - model_gain had only an upper bound
     - moderate
     - The figure is to be the absolute difference, 100·abs(G_model − G_transistor)/G_transistor.
     - A unit test of the figure with the model above and below the transistors.
     - Not built yet, because the model is not written (pending items model and fault_model).
   * - 11
     - Offset at five corners and reltol 1e-3
     - no fault in the row
     - Offset runs at tt alone with 30 samples at −40 °C and 105 °C, and every bench runs at reltol 1e-4 with Gear integration.
     - CPU of one whole-channel cycle, and of the whole run.
     - A block run of the channel bench at tt took 21.4 s of CPU for 8 cycles, or 2.7 s a cycle with the parse and operating point, within the budget of 3 s. The whole run took 5 min 24 s on 8 cores and 35.5 CPU-minutes, within 20 minutes. The README has the time of each bench.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 22 26

   * - #
     - Case
     - Fix as built
     - Test or run
     - What it showed
   * - 1
     - The converter has no signal that tells it when to sample. It held for the plan, whose port table had no strobe, which was seen by reading the table.
     - The phase_generator drives its output p2e, which falls ahead of p2 and is sized for 50 fF, straight to the top-level output `sample`. The benches load it with 50 fF. Every channel bench reads its samples at the falling edge of `sample`.
     - Row strobe_lead (phase bench): `sample` falls 2 ns to 6 ns before p2 at every corner.
     - Whole run: 2.75 ns (ff_hot) to 4.53 ns (ss_cold). The channel rows above are all read at the strobe.
   * - 2
     - The settle bench cancels any error left by an incomplete reset. It held for the plan, whose settle bench stretched only p2, which was seen by reading the bench definition. No run was made with weakened switches to show the error, because the design is not weakened for a test.
     - The settle bench steps ΔC from 0 to +200 fF, back to 0 and to −200 fF. It compares the first normal-rate sample after each step with a sample from a cycle at the final ΔC in which p1 and p2 are both held for 20 µs.
     - Row settle at every corner.
     - Whole run: 0.0071 % FS to 0.0348 % FS, worst at ff_hot.

Deviations from the plan
------------------------

The NMOS dummy of tg_switch is driven by clkb directly, not from a bootstrap of its own. A bootstrapped dummy draws its gate charge from the virtual ground through its capacitor and so cancels nothing (doc/failures/tg_switch-dummy-bootstrap.rst).

The bootstrapped gates of tg_switch and excitation_driver hold Vgs at vdd while on, but the largest oxide voltage exceeds vdd at the clock edges, by up to 19 mV in the switch bench (1.639 V at ss_cold) and 42 mV in the driver bench (1.662 V at ss_cold, 2.010 V at ff_cold at vdd 1.98 V). This stands open in the pending list as oxide_edges.

The sensor bench model carries a ΔC that changes during a run as the charge on a holding capacitor, because a behavioural current from ddt lost charge (doc/failures/sensor-ddt-charge.rst).

The channel benches (but not startup) hold the CMFB node at its steady-state level for the first nanosecond, so the common mode does not settle through the measured cycles (doc/failures/channel-start-common-mode.rst).
