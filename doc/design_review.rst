Design review
=============

This table follows the findings of the two design reviews of the plan, and the cases that later work found. For each it gives the fix as built, the test or run that covers it, and what that run showed. "CI run" is the `.ci/run` of 2026-12-23 on a clean clone of commit b6b4a46: `make layout`, `make capm-check`, and `signoff run` of signoff/hosta_charge.toml, ota.toml, sc_cmfb.toml, tg_switch.toml and cap_array.toml. In its channel rows the four drawn cells (ota, sc_cmfb, tg_switch, cap_array) are extracted (C only) and phase_generator and excitation_driver are schematics, which signoff reports as "on the schematic". The corners are tt, ss_cold, ss_hot, ff_cold and ff_hot. "Block run" is a `signoff sim signoff/hosta_charge.toml BENCH --corner CORNER` of one bench on the same commit. "Crossing run" is the `make crossings` of the same day, on commit b6b4a46 and again on commit 06884cb after every measurement moved into Python. The figures quoted here are the same in both runs to the interpolation step. doc/crossings.rst now holds a later run on the sources of commit 61cc01f, made after the range mode, which the findings beyond the specification quote. "Model CI run" is the `.ci/run` of 2026-12-23 on a clean clone of commit 78bac56, the first with the real-number model and with every bench measured in Python, whose channel rows are given in the datasheet (doc/datasheet.md).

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
     - The OTA has an NMOS input pair (six 12/0.75 µm units a side) folded into PMOS cascodes, and vcm is 0.9 V at inputs and outputs.
     - Row input_range (ota_cm bench, input common mode swept at ss_cold, gm read at the OTA's ports). Every channel row at ss_cold.
     - CI run: the lowest gm from 0.82 V to 1.0 V is 0.973 of gm at 0.90 V at ss_cold, on the extracted OTA. At ss_cold the channel rows are met (inl 0.0057 % FS, settle 0.0070 % FS, gain 2.211 mV/fF, startup 11 cycles).
   * - 2
     - Plain transmission gates at mid-rail reach 80 kΩ to 460 kΩ at ss_cold
     - serious
     - Every switch on vcm, an output or the virtual grounds is a tg_switch whose NMOS gate rides on a 250 fF bootstrap capacitor tied to the driven terminal. The CMFB switches stay plain.
     - Row switch_ron (switch_ron bench, on-resistance over 0.55 V to 1.25 V at ss_cold and ff_hot, drawn switch). Settle and inl at ss_cold. The CMFB switch R·C in the ota_ac bench.
     - CI run: 257 Ω at ss_cold and 228 Ω at ff_hot, against 500 Ω. Settle 0.0070 % FS and inl 0.0057 % FS at ss_cold. Crossing run: at most 366 Ω (ss transistors, cap low, 105 °C), and the CMFB switch R·C at most 23.7 ns against 50 ns (ss transistors, cap low, −40 °C).
   * - 3
     - PMOS pull-up from vr is too weak at −40 °C, the mass rises in about 1 µs
     - serious
     - The excitation_driver connects vr through a bootstrapped NMOS switch and vss through an NMOS switch, break-before-make.
     - Rows mass_edge, reference_edge, edge_skew and drive_settle of the channel bench at every corner, which also prints the input common-mode excursion. Block runs of the driver bench at ss_cold and ff_cold.
     - CI run: mass rise at most 5.83 ns, reference fall at most 7.30 ns (both at ss_hot), skew −2.41 ns to −0.77 ns, drive error 200 ns after p1 falls at most 16.5 µV (ss_hot). The input common mode peaks 122 mV from its level at ss_cold and 102 mV at ff_cold, at the edges while the loop is open. The bench prints the peak, not its length, and no row judges it. Block runs: rise 4.56 ns and 2.01 ns, fall 6.03 ns and 2.75 ns, settling 21.7 ns and 9.9 ns at ss_cold and ff_cold.
   * - 4
     - The transfer equation left out the input common-mode step Δvicm
     - serious
     - model/charge_amplifier.sv carries (vr − Δvicm). The model bench takes Δvicm at each corner from the capacitances of the extracted cells (finding 14).
     - model_gain at every corner (model bench).
     - Model CI run: gain_err_pct at most 0.181 % (ss_hot), with Δvicm from −28.9 mV to +30.2 mV over the corners.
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
     - CI run: inl 0.0329 % FS at ff_cold and 0.0075 % FS at ff_hot, gain 2.697 mV/fF and 2.696 mV/fF. The OTA gain at abs(Vod) = 0.55 V is 76.8 dB at tt and 70.8 dB at ss_hot in block runs of ota_ac. Crossing run: at ss transistors with cap low at 1.62 V the gain at abs(Vod) = 0.55 V is 76.8 dB (−40 °C) and 70.8 dB (105 °C), and every row is met there.
   * - 7
     - A 10 µm MIM unit is 206 fF, so Cref misses the sensor by 3 %
     - moderate
     - The unit is 7.53 µm square, 118.0 fF in the schematic and 125 fF as extracted with the array's wiring (finding 13), with C2 from 6 units and Cref from 8, and 26 dummies around them.
     - Row cap_values (cap_values bench at tt, extracted array).
     - CI run: the worst of C2P, C2N, CrefP and CrefN is 0.062 % from 750 fF and 1 pF.
   * - 8
     - Drivers switched by p2 move the mass while C2 is still connected
     - moderate
     - The excitation follows p1 (the mass driver from p1b, the reference driver from p1), so both drives move only inside the gaps.
     - Settle at ff_hot and ff_cold, read at the sample strobe (second case 1 below).
     - CI run: settle 0.0339 % FS at ff_hot and 0.0174 % FS at ff_cold.
   * - 9
     - The reset-phase loop had no row and could ring through the switch resistance
     - moderate
     - The virtual-ground switch is at most 257 Ω (finding 2), and the reset-phase margin is the project's row pm_reset.
     - Row pm_reset (stability bench, Middlebrook injection in the reset configuration) at every corner.
     - CI run: 82.0° at ss_cold, 82.3° at ff_cold, at least 82.0° everywhere. pm_diff is at least 88.2° and pm_cm at least 81.8°.
   * - 10
     - model_gain had only an upper bound
     - moderate
     - gain_err_pct is 100·abs(G_model − G_transistor)/G_transistor (measure/model.py).
     - A unit test of the figure with the model above and below the transistors (tests/test_model.py).
     - The test passes with the model 0.5 % above and 0.5 % below.
   * - 11
     - Offset at five corners and reltol 1e-3
     - no fault in the row
     - Offset runs at tt alone with 30 samples at −40 °C and 105 °C, and every bench runs at reltol 1e-4 with Gear integration.
     - CPU of one whole-channel cycle, and of the whole run.
     - CI run: the channel bench (8 cycles) took 26 s to 31 s a corner with the drawn core, with about eight runs sharing the machine, or about 3.6 s a cycle with the parse and operating point, a little over the budget of 3 s. `signoff run signoff/hosta_charge.toml` took 455 s on 8 cores, within 20 minutes, and the whole CI 604 s, within 30 minutes. The README has the time of each bench.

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
     - CI run: 2.95 ns (ff_hot) to 4.85 ns (ss_cold). The channel rows above are all read at the strobe.
   * - 2
     - The settle bench cancels any error left by an incomplete reset. It held for the plan, whose settle bench stretched only p2, which was seen by reading the bench definition. No run was made with weakened switches to show the error, because the design is not weakened for a test.
     - The settle bench steps ΔC from 0 to +200 fF, back to 0 and to −200 fF. It compares the first normal-rate sample after each step with a sample from a cycle at the final ΔC in which p1 and p2 are both held, for 20 µs in that run and for five times their normal length since the range mode.
     - Row settle at every corner.
     - CI run: 0.0068 % FS to 0.0339 % FS, worst at ff_hot.

Findings of the review of the layout and model plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 20 24

   * - #
     - Case
     - Severity
     - Fix as built
     - Test or run
     - What it showed
   * - 12
     - input_range probed the pair's devices, which an extracted netlist renames
     - serious
     - The ota_cm bench holds both outputs at vcm through ammeters and reads the differential output current per input volt at the OTA's ports. No bench probes a drawn cell's devices. Benches that read a drawn cell's inner nets (switch_ron, the channel's oxide figure, the small-signal benches' bootstrap holds) read nets that the layout labels.
     - Row input_range at ss_cold on the extracted OTA.
     - CI run: 0.973 at ss_cold, extracted. Crossing run: at least 0.973.
   * - 13
     - Magic's MIM fringe puts the extracted array 4.7 % above the schematic
     - serious
     - The unit is sized from `signoff extract` of the drawn array: 7.53 µm, because the array's own wiring adds about 9 fF to each C2 and 11 fF to each Cref on top of the fringe, so 7.58 µm read 1.44 % high (doc/failures/cap_array-unit-size.rst). cap_values and every channel row see the extracted array. The noise bench takes C2, Cref and the island from an array, an OTA and an open switch measured at their ports in its own deck.
     - cap_values and gain_tt on the extracted array; gain at every corner.
     - CI run: cap_values 0.062 %, gain_tt 2.436 mV/fF, gain 2.211 to 2.697 mV/fF. The schematic view of the array reads 707.8 fF for C2 (5.6 % low), which no row judges.
   * - 14
     - Δvicm from an operating point is zero
     - serious
     - Δvicm = (C0 − Cref)·vr over the input node's common-mode capacitance, each part from an .ac run of the extracted array, OTA and open switch and of the sensor model at the corner of the run (model/decks/capacitance.spice).
     - model_gain at every corner, and unit tests that move Cref 14 % above and below the sensor and check the sign of Δvicm (tests/test_model.py, tests/test_model_bench.py).
     - Model CI run: Δvicm −28.9 mV at ss (cap high) and +30.2 mV at ff (cap low), and model_gain is met at every corner.
   * - 15
     - A C2 of five units moves model and transistors together
     - serious
     - The model fault is tests/faults/bootstrap_on_vss.patch: the bootstrap capacitor of the excitation driver's pull-up returns to vss instead of to the output, so at the slow corners the mass stops short of vr. No block run of the model bench contains the driver, so the model keeps vr. The array fault patches the layout script alone and is caught by LVS.
     - The [[fault]] entry, which reruns model_gain at every corner.
     - Model CI run: caught by model_gain, 14.96 % at ss_cold and 2.92 % at ss_hot, against at most 0.181 % without the fault. At ss_hot the transistor gain (2.152 mV/fF) stays inside the gain row, so only the model row sees the fault there. At tt and the fast corners the unboosted gate still lifts the mass to vr and the figure stays at 0.13 % to 0.16 %.
   * - 16
     - A script that ends with `save` writes an empty cell
     - serious
     - Every script ends with `writeall force` in build/layout, and every script first empties its cell, because `load` reads the last build and new shapes were painted over old ones (doc/failures/cap_array-stale-cell.rst, sc_cmfb-stale-cell.rst). `make layout` removes each old cell before it runs the script. tg_switch draws its devices under names of its own, because the generator's cell names can collide between different devices (doc/failures/tg_switch-generator-names.rst).
     - `make layout` on a clean clone, then LVS of each cell in its configuration.
     - CI run: LVS matches for all four cells (ota 69 devices, tg_switch 21, sc_cmfb 20, cap_array).
   * - 17
     - Dropping the estimated loads with a cell's inner loads makes the channel lighter
     - moderate
     - The loads of the wires between blocks (20 fF on the virtual grounds and outputs, 5 fF on cmfb, vbcm, c2p, c2n and ref) stand in charge_amplifier and static_channel. Each drawn cell's schematic lost only its inner loads.
     - Noise and pm_diff on the extracted core.
     - CI run: noise 0.199 fF at 105 °C, pm_diff at least 88.2°. The same bench on the schematic view, with the OTA's final sizes and no cell yet drawn, gave 0.1955 fF at ss_cold (attempt 15 in doc/noise.rst).
   * - 18
     - An injection bench with an OTA reads the OTA's stored offset
     - moderate
     - The injection bench holds two drawn switches clocked by the phase generator, each driven through the OTA's output resistance (11.4 MΩ at tt, from an .ac run of the OTA at its operating point) onto a 4.0 pF MIM island, and reads the charge that moves onto each island across the fall of p1e.
     - The tg_switch row offset, and the project row stored_offset, which puts 5 mV between the two drives and must read zero.
     - CI run: offset within −0.146 fF and +0.163 fF (mean ± 3σ of 30 samples at −40 °C and 105 °C); stored_offset −0.0049 fF to −0.0079 fF against ±0.05 fF. The planted bench fault that reads the stored charge instead reads 11 fF and is caught.
   * - 19
     - vgp and vgn cannot be routed as mirror images
     - moderate
     - vgp lanes run in the even column gaps to a bus above the array and vgn lanes in the odd gaps to a bus below, all of one length, and each net passes 8 ref strips and 6 strips of the other C2 group. Six short met2 underpasses carry bottom-plate tracks under the column-4 units and the side buses.
     - The cap_array row offset.
     - CI run: within −0.407 fF and +0.380 fF (mean ± 3σ of 30 samples at −40 °C and 105 °C). Extracted coupling ref to vgp 55.81 fF against ref to vgn 55.86 fF (`signoff extract`).

Findings of the review of the steps beyond the specification
------------------------------------------------------------

"Range CI run" is the `.ci/run` of 2026-12-23 on a clean clone of commit 3a5b0e8, the first with the range mode, the rate scaling and the loaded clock lines. In it every configuration ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 20 24

   * - #
     - Case
     - Severity
     - Fix as built
     - Test or run
     - What it showed
   * - 20
     - A range gate outside the phase generator would let p2x rise after p2xb falls, on unloaded lines, which pulls a bootstrapped switch's gate below vss
     - serious
     - range is buffered inside phase_generator and gates phase2 in a NAND ahead of a copy of the p2 chain (split, latch, predrivers, drivers, cancel devices and 32 fF line capacitors). The p2xb predriver has the p2b size, because the switches load clkb more than clk, and the NAND's devices are 1.4 µm so that p2x keeps time with p2 (doc/failures/phase_generator-range-copy.rst). Every clock line of the top level carries its estimated wire load, and the NMOS of the delay1 stage is 1.5 µm so that p1 rises 0.32 ns after p1e on the loaded lines (doc/failures/phase_generator-loaded-p1-lag.rst).
     - Rows pair_skew (phase bench, every complementary pair, range high, reltol 1e-5) and oxide_stress_x2 (all ten switches and both drivers, range high) at every corner, and oxide_stress in the low range.
     - Range CI run: pair_skew 15.3 ps to 36.4 ps (ff_cold) against 50 ps, oxide_stress_x2 10.6 mV to 12.4 mV, oxide_stress 10.6 mV to 12.5 mV (ss_cold), where the excitation drivers set the figure. p2x rises within 0.09 ns and falls within 0.03 ns of p2, and in the low range it stays within 0.25 mV of vss. Crossing run on the sources of commit 61cc01f: pair_skew at most 43.4 ps (ff at 1.62 V, −40 °C), oxide_stress_x2 at most 15.7 mV and oxide_stress at most 15.3 mV (ss with cap low, −40 °C).
   * - 21
     - Once the macro is drawn, top-level wiring and a coupling difference onto vgp and vgn would reach no row but inl
     - serious
     - Not built yet. The macro is the last step of the plan. Until then every clock line carries its estimate in charge_amplifier and static_channel (65 fF on p1 and p1b, 40 fF on p1e and p1eb, 55 fF on p2 and p2b, 45 fF on p2x and p2xb, 10 fF on sample), and the phase rows, oxide_stress and the channel rows are judged with them.
     - The macro's own rows are not built. The phase rows and the channel rows with the estimated loads.
     - Range CI run: gap_p1_p2 at least 8.78 ns and gap_p2_p1 at least 7.14 ns (ff_cold), early_reset at least 2.03 ns (ff_cold), strobe_lead 3.03 ns to 4.98 ns, all with the loads.
   * - 22
     - In the low range the floating c2x nets hand almost any charge that reaches them to C2
     - moderate
     - The array gives c2xp and c2xn one track each in its middle row gap, mirror images of each other with equal neighbours, and their extracted couplings match within 0.005 fF. hold_x and transfer_x have their b terminals on c2x. The noise estimate adds the kT/C that hold_x leaves on the floating plates (doc/failures/noise-c2x-terms.rst). The top-level rules for the c2x lanes wait for the macro.
     - The offset row at range low with the extension in place, and the noise row.
     - Range CI run: offset −0.856 fF to +0.749 fF (mean ± 3σ of 30 samples at −40 °C) against ±2 fF, up from ±0.40 fF before the extension, because the mismatch of the hold_x switches now reaches C2. Noise 0.211 fF to 0.225 fF, of which the floating C2X term is 0.040 fF to 0.046 fF.
   * - 23
     - Unequal stator parasitics turn Δvicm into offset, ΔCstator·Δvicm/(2·vr)
     - moderate
     - The term is static and follows the MIM corner, so the hub's trim removes it. The datasheet gives the formula and the run below, so that a user can budget it. The sensor bench model takes a split of its parasitic between the stators.
     - `make stator-offset`: the offset at ΔC = 0 with 1.1 and 0.9 pF and with 1.2 and 0.8 pF at every corner, written to doc/stator_offset.rst.
     - On the sources of commit 3a5b0e8: with 1.2 and 0.8 pF, +6.59 fF at cap high, −5.79 fF to −5.87 fF at cap low and +0.69 fF at tt, linear in the split to 0.1 %. The implied Δvicm is −29.6 mV and +26.0 mV, against −28.4 mV and +29.7 mV from the model bench.

Cases found in the later work
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 22 26

   * - #
     - Case
     - Fix as built
     - Test or run
     - What it showed
   * - 3
     - Noise had the least margin of any row, 0.263 fF against 0.3 fF at ss_cold and 105 °C, and the bench assumed 0.1 pF for the OTA input where the OTA has 0.18 pF to 0.37 pF.
     - The reset and transfer loops are single-pole, so their sampled noise falls with the capacitance at the OTA output and not with gm. The OTA carries a 3 pF MIM load on each output, 12 µm input units and longer sinks (doc/noise.rst lists the fifteen attempts). The noise bench measures the island at the ports and prints the reset part against its kT/C floor.
     - Row noise at every corner at 105 °C.
     - CI run: 0.1994 fF at ss_cold and ss_hot, 0.1889 fF at ff. The reset part is 0.176 fF, 1.48 times its floor, and the transfer part 0.093 fF.
   * - 4
     - The kit's rule capm.10 (a MIM capacitor must not straddle nwell, diff, tap, poly, li1 or met1) is held by neither sign-off deck, and the OTA and tg_switch had their capacitors over their devices (618 and 87 shapes).
     - The capacitors stand beside the devices in every cell. The project's own check, checks/capm_clear.drc, run by `make capm-check`, allows no shape of those layers under a MIM at all, and stands in for the rule (pending item capm_clear, a 'tool:' row).
     - `make capm-check` in CI.
     - CI run: 0 shapes in each of the four cells.
   * - 5
     - The bootstrapped gates exceeded vdd at clock edges, by 19 mV in the switch bench and 42 mV in the driver bench, and in the channel by up to 92 mV at ss_cold, because the phase generator's outputs went 115 mV beyond the rails and p1b fell 0.15 ns before p1 rose.
     - Loads on the driver's floating inner nodes, a lift track order in the switch, and a phase generator whose pairs are split on a sharp node into balanced halves with the predriver kick cancelled (doc/failures/phase_generator-*.rst, tg_switch-lift-*.rst). The reference driver's down node carries 40 fF against the mass driver's release.
     - Project row oxide_stress: the largest gate-oxide voltage of the six switches and both drivers in the channel, less vdd, at most 20 mV. The phase bench prints the pair skew and the overshoot beyond the rails with the real blocks as loads.
     - CI run: 11.4 mV to 19.7 mV (ff_cold), a margin of 0.3 mV at ff_cold. Crossing run: at most 18.0 mV. Block runs: the switch bench 1.626 V at vdd 1.62 V, the driver bench 1.652 V at ss_cold and 1.993 V at ff_cold with the bench's own clocks.

Deviations from the plan
------------------------

The NMOS dummy of tg_switch is driven by clkb directly, not from a bootstrap of its own. A bootstrapped dummy draws its gate charge from the virtual ground through its capacitor and so cancels nothing (doc/failures/tg_switch-dummy-bootstrap.rst).

The bootstrapped gates of tg_switch and excitation_driver hold Vgs at vdd while on, and in the channel the largest oxide voltage stays within 20 mV above vdd at the clock edges (case 5 above). The driver's own bench, whose input comes from a bench inverter, still reads up to 32 mV above vdd.

MIM capacitors stand beside the devices in every drawn cell, where the plan allowed them over the transistors, because of the rule capm.10 (case 4 above). The OTA is 81.96 × 149.1 µm and tg_switch 32.45 × 22.0 µm as a result.

The OTA carries a 3 pF MIM load on each output, which the plan did not have, to lower the sampled noise (case 3 above). Its unity-gain frequency with the plan's 1.8 pF transfer-phase load is therefore 13.9 MHz at ss_hot and 23.3 MHz at ff_cold (model bench, model CI run), below the plan's budget of 25 MHz. No row holds that budget. The transfer still settles within 0.034 % FS at every corner against the 0.1 % limit, and the settle row is the one that judges it.

The sensor bench model carries a ΔC that changes during a run as the charge on a holding capacitor, because a behavioural current from ddt lost charge (doc/failures/sensor-ddt-charge.rst).

The channel benches (but not startup) hold the CMFB node at its steady-state level for the first nanosecond, so the common mode does not settle through the measured cycles (doc/failures/channel-start-common-mode.rst).

The array's 4 × 10 core keeps C2 in its outer rows and C2X in its inner rows, so that the vgp and vgn lanes are exact mirror images and each c2x net takes one track. Every group is still a common centroid, but a diagonal gradient no longer cancels between C2P and C2N. The offset row is set by CrefP and CrefN, which stay side by side in every row.

The phase bench runs at reltol 1e-5, because at 1e-4 a pair's alignment moved by up to 14 ps against the pair_skew limit of 50 ps (doc/failures/phase_generator-skew-tolerance.rst).

To keep CI within its budget with the rows of the modes, the channel bench runs 6 cycles, offset 3, startup 28 and inl one cycle a point after the first, the settle bench holds its stretched phases for five times their length, and the static benches of stability and noise run one and a half cycles. doc/failures/bench-cpu-growth.rst gives the check made for each. In the high range the model bench judges the gain alone and runs no sine record, and the model's planted fault is judged by model_gain_x2.
