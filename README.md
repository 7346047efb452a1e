# hosta-charge

hosta-charge is a fully differential switched-capacitor charge amplifier on SKY130 for a differential MEMS capacitive accelerometer. It reads plates of 1 pF + ΔC and 1 pF − ΔC (|ΔC| ≤ 200 fF full scale) at 500 kS/s and gives a differential voltage of about 2.4 mV/fF for the incremental converter that will follow it on the same die. A static `range` pin doubles the full scale to ±400 fF with the same output swing, and the channel runs at any clock from 125 kHz to 500 kHz with its bias scaled in proportion. The two-phase cycle keeps the correlated double sampling of the single-ended charge amplifier, so the OTA's offset and flicker noise are taken out in the reset phase. The swing is differential and the pedestal of the virtual-ground switches is common mode. A 1 pF MIM reference capacitor at each input, driven in antiphase to the proof mass, cancels the baseline, so only ΔC reaches the feedback capacitors. Every block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1, and the four core cells (ota, sc_cmfb, tg_switch and cap_array) are drawn in Magic from the kit's device generators.

```
   vr --[excitation_driver, in = p1b]-- mass --+-- 1 pF + dC -- stp    (sensor, off chip)
    |                                          +-- 1 pF - dC -- stn
    +--[excitation_driver, in = p1]---- ref ---+-- CrefP ------ stp    (cap_array)
                                               +-- CrefN ------ stn

   stp -- ota inp      ota outn --[tg_switch, p1e]-- stp          reset
   stp -- C2P -- c2p --[tg_switch, p2]-- outn                     transfer
                 c2p --[tg_switch, p1]-- vcm                      hold
   stp -- C2XP - c2xp -[tg_switch, p2x]- outn                     transfer_x, high range
                 c2xp -[tg_switch, p1]-- vcm                      hold_x
   (stn, C2N, C2XN, c2n, c2xn and outp are wired the same way on the other side)

   outp, outn, vbcm --[sc_cmfb]-- cmfb -- ota
   clk, en, range --[phase_generator]-- p1 p1b p1e p1eb p2 p2b p2x p2xb, sample
```

In the reset phase (p1) each output is shorted to the opposite input through a bootstrapped switch (on the early phase p1e), the outer plates of C2 sit at vcm, the mass is at 0 V and the reference drive at vr. p1e opens first and freezes the input nodes. When p1 falls the mass steps to vr and the reference to 0 V, and in the transfer phase (p2) the OTA moves the charge ΔC·vr onto each C2 of 750 fF. The output is valid at the falling edge of `sample`, which falls 2 ns to 6 ns before p2 at every corner, while the loop is still closed. In the high range p2x closes transfer_x with p2, so C2X (another 750 fF) joins C2. In the low range p2x stays low and the C2X outer plates float until the next p1.

## Getting started

On a fresh clone, these two commands run the channel at the typical corner on the drawn cells, and the tests. `make channel` builds the layouts first.

```
make channel
make test
```

`make channel` prints every figure of the channel bench and the rows it judges at tt, in the low range, the high range and at 125 kS/s (about a minute on 3 cores). `make test` runs the model's self-checking testbench in Icarus Verilog and the pytest tests of every measurement (about 10 s).

## Results

The datasheet, doc/datasheet.md, is the user's guide to the IP: ports, operating conditions and modes, how to connect the converter and the sensor, every row with its typical and worst figure, the main curves, how noise is estimated and which view each capacitance comes from.

Every figure below comes from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8 (`.ci/run`, which ran `signoff run` on every configuration in signoff/, and ended with SIGNOFF PASS for each). Each is the worst over the corners that the row names. The view column says what was simulated. "Extracted core" means that ota, sc_cmfb, tg_switch and cap_array are extracted from their layouts (capacitance only) while phase_generator and excitation_driver, which are not drawn, are schematics. signoff reports such a row as "on the schematic", because not every block in it is extracted. "Model" means the real-number model with its parameters taken from block runs of the extracted cells at the same corner. Rows marked (project) are the project's own and guard the findings of the design review (doc/design_review.rst), and rows marked (mode) judge the range mode and the rate scaling. The specification's rows run in the low range at 500 kS/s. The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C, cap high), ss_hot (1.62 V, 105 °C, cap high), ff_cold (1.98 V, −40 °C, cap low) and ff_hot (1.98 V, 105 °C, cap low).

| Row | Limit | Worst figure | Where | View | Status |
| --- | --- | --- | --- | --- | --- |
| gain_tt | 2.28 to 2.52 mV/fF | 2.437 mV/fF | tt | extracted core | met |
| gain | 2.0 to 2.9 mV/fF | 2.701 mV/fF (lowest 2.209) | ff_cold (ss_hot) | extracted core | met |
| inl | at most 0.2 % FS | 0.0316 % FS | ff_cold | extracted core | met |
| settle | at most 0.1 % FS | 0.0161 % FS | ff_cold | extracted core | met |
| noise | at most 0.3 fF | 0.225 fF | ss_cold and ss_hot at 105 °C | extracted core | met |
| offset | ±2 fF, mean ± 3σ of 30 samples | −0.856 fF | tt at −40 °C | extracted core with mismatch | met |
| pm_diff | at least 60° | 88.2° | tt | extracted core | met |
| pm_cm | at least 50° | 81.8° | ss_cold | extracted core | met |
| power | at most 1 mW | 0.276 mW | tt | extracted core | met |
| startup | at most 25 cycles | 11 cycles | ss_cold | extracted core | met |
| model_gain | at most 1 % | 0.100 % | ss_hot | model against the extracted core | met |
| inl_stretch (stretch) | at most 0.05 % FS | 0.0316 % FS | ff_cold | extracted core | met |
| sndr_model (stretch) | at least 60 dB | 67.0 dB | ss_hot | model | met |
| ota: pm_diff | at least 60° | 88.2° | tt | drawn OTA, rest schematic | met |
| sc_cmfb: pm_cm | at least 50° | 81.5° | ss_cold | drawn CMFB, rest schematic | met |
| tg_switch: offset | ±2 fF, mean ± 3σ of 30 samples | −0.259 fF | tt at −40 °C | two drawn switches with mismatch | met |
| cap_array: offset | ±2 fF, mean ± 3σ of 30 samples | +0.476 fF | tt | drawn array with mismatch | met |
| pm_reset (project) | at least 45° | 82.8° | tt | extracted core | met |
| input_range (project) | gm ratio at least 0.8 | 0.973 | ss_cold | extracted OTA | met |
| switch_ron (project) | at most 500 Ω | 257 Ω | ss_cold | extracted switch | met |
| drive_settle (project) | at most 90 µV | 16.3 µV | ss_hot | extracted core | met |
| mass_edge (project) | at most 20 ns | 5.78 ns | ss_hot | extracted core | met |
| reference_edge (project) | at most 20 ns | 7.37 ns | ss_hot | extracted core | met |
| edge_skew (project) | ±5 ns | −2.35 ns | ss_hot | extracted core | met |
| oxide_stress (project) | at most 20 mV | 12.5 mV | ss_cold | extracted core, ten switches | met |
| gap_p1_p2 (project) | 5 ns to 30 ns | 8.78 ns | ff_cold | schematic generator, extracted loads | met |
| gap_p2_p1 (project) | 5 ns to 30 ns | 7.14 ns | ff_cold | schematic generator, extracted loads | met |
| early_reset (project) | at least 1 ns | 2.03 ns | ff_cold | schematic generator, extracted loads | met |
| strobe_lead (project) | 2 ns to 6 ns | 3.03 ns | ff_hot | schematic generator, extracted loads | met |
| stored_offset (project) | ±0.05 fF | −0.0078 fF | ff_cold | two drawn switches | met |
| cap_values (project) | at most 1 % | 0.086 % | tt | extracted array | met |
| gain_x2 (mode) | 1.0 to 1.45 mV/fF | 1.359 mV/fF (lowest 1.101) | ff_cold (ss_hot), range high | extracted core | met |
| inl_x2 (mode) | at most 0.2 % FS | 0.0543 % FS | ff_cold, range high | extracted core | met |
| settle_x2 (mode) | at most 0.1 % FS | 0.0327 % FS | ff_cold, range high | extracted core | met |
| noise_x2 (mode) | at most 0.6 fF | 0.240 fF | ss_hot at 105 °C, range high | extracted core | met |
| oxide_stress_x2 (mode) | at most 20 mV | 12.4 mV | ss_cold, range high | extracted core, ten switches | met |
| pair_skew (mode) | at most 50 ps | 36.4 ps | ff_cold, range high | schematic generator, extracted loads | met |
| range_change (mode) | at most 1 invalid sample | 1 sample | every corner | extracted core | met |
| gain_lp (mode) | 2.0 to 2.9 mV/fF | 2.700 mV/fF (lowest 2.210) | ff_cold (ss_hot), 125 kS/s, 2.5 µA | extracted core | met |
| settle_lp (mode) | at most 0.1 % FS | 0.0508 % FS | ff_hot, 125 kS/s, 2.5 µA | extracted core | met |
| power_lp (mode) | at most 0.1 mW | 0.0697 mW | tt, 125 kS/s, 2.5 µA | extracted core | met |
| model_gain_x2 (mode) | at most 1 % | 0.134 % | ff_cold, range high | model against the extracted core | met |

Noise is an estimate from two .noise runs at 105 °C, not a transient noise run, because ngspice's devices are silent in transient. The reset run gives the island charge that the opening reset switches freeze, and the transfer run the output noise at the sampling instant. In the low range a third term adds the kT/C that hold_x leaves on the floating C2X plates. All leave out the band below fs/10, which the double sampling removes. The island capacitance is measured at the ports of the extracted array, OTA and switch. doc/noise.rst gives the breakdown and the attempts that brought the figure down.

The model rows compare the model's full-scale sensitivity with that of the transistor channel run at full scale of the same range at the same corner. The model carries the OTA's cubic term, fitted to its swing run, so its spectrum shows harmonics (thd_db −96.7 dB to −109.7 dB), well below its noise. The planted fault for the model (tests/faults/bootstrap_on_vss.patch, a driver whose bootstrap capacitor returns to vss) is caught by model_gain_x2 at 14.93 % (ss_cold). The planted fault in the range wiring (tests/faults/transfer_x_on_p2.patch, transfer_x clocked by p2 and p2b) is caught by gain_tt at 1.220 mV/fF in the low range, and reference_in_phase by gain_tt at 1.226 mV/fF.

The offset with unequal stator parasitics (1.1 and 0.9 pF, 1.2 and 0.8 pF) was run outside CI with `make stator-offset` on the sources of commit 3a5b0e8. doc/stator_offset.rst has every figure, and the datasheet gives the formula ΔCstator·Δvicm/(2·vr) that budgets it.

The crossings of the specification's ranges that no locked corner holds (slow transistors with cap low at 1.62 V, fast transistors at 1.62 V, fast transistors with cap high at 1.98 V, each at −40 °C and 105 °C) were run outside CI with `make crossings` on the sources of commit 61cc01f, in both ranges and at 125 kS/s where a row asks for it. Every row is met there except gain_tt and cap_values, which are typical-corner rows that the cap corners move by design. The closest are pair_skew at 43.4 ps (fast transistors at 1.62 V and −40 °C, range high) and oxide_stress at 15.7 mV (slow transistors with cap low at −40 °C, range high). doc/crossings.rst has every figure. The model bench, inl, settle, noise and offset were not run at the crossings.

## Layout

Each drawn cell is one Magic Tcl script in layout/ that places the kit's generated devices and wires them with explicit shapes. `make layout` builds them into build/layout, and each has a configuration of kind analog in signoff/ whose sign-off runs Magic's and KLayout's DRC, netgen's LVS, a capacitance extraction and the cell's row.

| Cell | Size | Arrangement | Sign-off (CI run) |
| --- | --- | --- | --- |
| ota | 81.96 × 149.1 µm | input units ABBA over BAAB with end dummies, mirrored halves, the two 3 pF load capacitors side by side above the devices | SIGNOFF PASS, pm_diff 88.2° to 88.7° |
| sc_cmfb | 32.70 × 29.13 µm | four capacitors in one row, switch pairs mirrored about the centre | SIGNOFF PASS, pm_cm 81.5° to 90.1° |
| tg_switch | 32.45 × 22.0 µm | a and b on opposite sides, bootstrap and pump capacitors beside the devices | SIGNOFF PASS, offset within ±0.259 fF |
| cap_array | 154.09 × 69.08 µm | 4 × 10 common-centroid core in a dummy ring, C2 in the outer rows and C2X in the inner rows, mirrored vgp and vgn lanes, one c2x track each in the middle row gap | SIGNOFF PASS, offset within ±0.476 fF |

The sign-off decks do not hold the kit's rule capm.10 (a MIM capacitor must not straddle nwell, diff, tap, poly, li1 or met1). `make capm-check` stands in for it: checks/capm_clear.drc allows no shape of those layers under any MIM, and it finds none in the four cells. Each configuration has a planted layout fault (tests/faults/), which LVS catches.

## Commands

You need ngspice, Magic, netgen, KLayout, Icarus Verilog, Python 3 with pytest, numpy and matplotlib, and `signoff`, the project's sign-off tool, which this project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something else failed. Every target that simulates builds the layouts it needs first.

| Command | What it does |
| --- | --- |
| `make channel` | the channel bench at the typical corner, in both ranges and at 125 kS/s |
| `make test` | the model's self-checking testbench in Icarus Verilog and the pytest tests of every measurement |
| `make model-test` | the model's testbench alone |
| `make layout` | builds the four drawn cells into build/layout |
| `make capm-check` | the MIM clearance check on each drawn cell |
| `make signoff` | `signoff run signoff/hosta_charge.toml`, every channel row at every corner on the extracted core, and the model rows |
| `make crossings` | the block benches and the channel at the crossings, and writes doc/crossings.rst |
| `make stator-offset` | the offset with unequal stator parasitics at every corner, and writes doc/stator_offset.rst |
| `make datasheet` | runs the benches that the datasheet plots and writes doc/plots/*.png |
| `make rows SIGNOFF_RUNS=DIR RUN_LABEL=...` | writes the datasheet's tables of rows from the folders of a whole sign-off |
| `signoff run signoff/CELL.toml` | the sign-off of one drawn cell |
| `.ci/run` | installs what CI uses, runs the tests, the layouts, the clearance check and every sign-off, prints the open items, and records the wall and CPU time of each step |

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| stp, stn | inout | stators P and N, the virtual grounds |
| mass | output | proof-mass drive, 0 V while p1 is high and vr otherwise |
| outp, outn | output | differential output, valid at the falling edge of `sample` |
| sample | output | sample strobe for the converter, high inside p2 |
| clk | input | 125 kHz to 500 kHz clock, 50 % duty, high selects p1 |
| en | input | high runs the channel; low removes the bias and holds p1 |
| range | input | static CMOS level, low for ±200 fF and high for ±400 fF |
| ibias | input | bias current into the pin, 10 µA at 500 kHz and in proportion to the clock |
| vcm | input | common mode of inputs and outputs, 0.9 V |
| vr | input | excitation reference, 0.9 V |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Simulation cost

Every ngspice run uses one thread, at reltol 1e-4 with Gear integration (the phase bench at 1e-5, see doc/failures/phase_generator-skew-tolerance.rst). The CI run above took 1249 s of wall time on 8 cores and 136.3 CPU-minutes (8039 s user and 138 s sys, from `/usr/bin/time` around each step). The machine's speed varies with its load from outside this project. The CI run of commit ea944cb took 1657 s and 160.5 CPU-minutes, and an hour later the run of commit f0a27e9, which simulated less (fewer start-up cycles, a faster noise transient and a cheaper fault), took 1856 s and 207.4 CPU-minutes, with every bench about 40 % slower. The CI run of commit 33f5259, which changed only documents from 3a5b0e8 and gave the same values.csv, took 1434 s and 153.2 CPU-minutes, and that of commit 595bab8, which changed only this file and signoff/pending, took 1385 s and 150.6 CPU-minutes. Both are just over the budget of 150 CPU-minutes. A later run of .ci/run on a clean clone of commit d3c88ba, with an empty HOME, took 1165 s and 125.0 CPU-minutes (7365 s user and 140 s sys), so the same benches fit the budget on a quieter machine. The bench times below come from the file times of the run folders, so each is the wall time of one-thread runs on a machine that ran about eight at once. The block benches ota_ac and driver have no row and are not run by `signoff run`; `make crossings` runs them.

| Step or bench | Runs | Wall time | CPU time |
| --- | --- | --- | --- |
| `make test`, `make layout`, `make capm-check` | | 25 s | 25 s |
| `signoff run signoff/hosta_charge.toml` | | 1037 s | 7407 s |
| channel (6 cycles; default, high range, 125 kS/s) | 15 | 628 s of runs, longest 59 s | |
| inl (14 cycles; both ranges) | 10 | 945 s of runs, longest 118 s | |
| settle (both ranges and 125 kS/s) | 15 | 1002 s of runs, longest 94 s | |
| offset (3 cycles) | 60 | 1251 s of runs, longest 35 s | |
| startup (28 cycles) | 5 | 785 s of runs, longest 179 s | |
| stability (.ac) | 5 | 391 s of runs, longest 100 s | |
| noise (.noise; both ranges) | 8 | 734 s of runs, longest 120 s | |
| model (block runs, 6 channel cycles, and in the low range the noise runs and three model runs) | 10 | 880 s of runs, longest 156 s | |
| range_change (9 cycles) | 5 | 296 s of runs, longest 68 s | |
| phase (both ranges) | 10 | 197 s of runs, longest 32 s | |
| switch_ron, ota_cm, cap_values | 4 | 41 s of runs | |
| planted faults reference_in_phase and transfer_x_on_p2 (gain_tt), bootstrap_on_vss (model_gain_x2 at five corners) | 7 | 111 s in all | |
| `signoff run signoff/ota.toml` (stability) | 5 | 73 s, 265 s of runs | 280 s |
| `signoff run signoff/sc_cmfb.toml` (stability) | 5 | 69 s, 222 s of runs | 232 s |
| `signoff run signoff/tg_switch.toml` (injection, injection_offset) | 65 | 32 s, 175 s of runs | 193 s |
| `signoff run signoff/cap_array.toml` (array) | 60 | 11 s, 31 s of runs | 39 s |

doc/failures/bench-cpu-growth.rst tells how the cost was brought back under the budget after the range mode doubled the rows.

## Files

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the top level `charge_amplifier` with its clock-line estimates |
| layout/ | one Magic script a drawn cell |
| checks/ | the MIM clearance check |
| benches/ | ngspice testbenches, the sensor model and the shared bench surroundings |
| measure/ | the measurement scripts that the benches and the model bench call, one module a bench |
| model/ | the real-number model, its testbench, the model bench and the decks of its block runs |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the script that tabulates them |
| doc/ | the datasheet with its plots and their script, the design review table, the noise attempts, the crossings, the stator-offset table with its script, and a note for each design failure |
