# hosta-charge

hosta-charge is a fully differential switched-capacitor charge amplifier on SKY130 for a differential MEMS capacitive accelerometer. It reads plates of 1 pF + ΔC and 1 pF − ΔC (|ΔC| ≤ 200 fF full scale) at 500 kS/s and gives a differential voltage of about 2.4 mV/fF for the incremental converter that will follow it on the same die. The two-phase cycle keeps the correlated double sampling of the single-ended charge amplifier, so the OTA's offset and flicker noise are taken out in the reset phase. The swing is differential and the pedestal of the virtual-ground switches is common mode. A 1 pF MIM reference capacitor at each input, driven in antiphase to the proof mass, cancels the baseline, so only ΔC reaches the feedback capacitors. Every block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1, and the four core cells (ota, sc_cmfb, tg_switch and cap_array) are drawn in Magic from the kit's device generators.

```
   vr --[excitation_driver, in = p1b]-- mass --+-- 1 pF + dC -- stp    (sensor, off chip)
    |                                          +-- 1 pF - dC -- stn
    +--[excitation_driver, in = p1]---- ref ---+-- CrefP ------ stp    (cap_array)
                                               +-- CrefN ------ stn

   stp -- ota inp      ota outn --[tg_switch, p1e]-- stp          reset
   stp -- C2P -- c2p --[tg_switch, p2]-- outn                     transfer
                 c2p --[tg_switch, p1]-- vcm                      hold
   (stn, C2N, c2n and outp are wired the same way on the other side)

   outp, outn, vbcm --[sc_cmfb]-- cmfb -- ota
   clk, en --[phase_generator]-- p1 p1b p1e p1eb p2 p2b, sample
```

In the reset phase (p1) each output is shorted to the opposite input through a bootstrapped switch (on the early phase p1e), the outer plates of C2 sit at vcm, the mass is at 0 V and the reference drive at vr. p1e opens first and freezes the input nodes. When p1 falls the mass steps to vr and the reference to 0 V, and in the transfer phase (p2) the OTA moves the charge ΔC·vr onto each C2 of 750 fF. The output is valid at the falling edge of `sample`, which falls 2 ns to 6 ns before p2 at every corner, while the loop is still closed.

## Results

The datasheet, doc/datasheet.md, is the user's guide to the IP: ports, operating conditions, how to connect the converter, every row with its typical and worst figure, the main curves, how noise is estimated and which view each capacitance comes from.

Every figure below comes from the CI run of 2026-12-23 on a clean clone of commit 78bac56 (`.ci/run`, which ran `signoff run` on every configuration in signoff/, and ended with SIGNOFF PASS for each). The CI run of commit 0ab0e89, which changed only documents, gave the same values.csv for every configuration. Each is the worst over the corners that the row names. The view column says what was simulated. "Extracted core" means that ota, sc_cmfb, tg_switch and cap_array are extracted from their layouts (capacitance only) while phase_generator and excitation_driver, which are not drawn, are schematics. signoff reports such a row as "on the schematic", because not every block in it is extracted. "Model" means the real-number model with its parameters taken from block runs of the extracted cells at the same corner. Rows marked (project) are the project's own and guard the findings of the design review (doc/design_review.rst). The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C, cap high), ss_hot (1.62 V, 105 °C, cap high), ff_cold (1.98 V, −40 °C, cap low) and ff_hot (1.98 V, 105 °C, cap low).

| Row | Limit | Worst figure | Where | View | Status |
| --- | --- | --- | --- | --- | --- |
| gain_tt | 2.28 to 2.52 mV/fF | 2.436 mV/fF | tt | extracted core | met |
| gain | 2.0 to 2.9 mV/fF | 2.697 mV/fF (lowest 2.211) | ff_cold (ss_hot) | extracted core | met |
| inl | at most 0.2 % FS | 0.0328 % FS | ff_cold | extracted core | met |
| settle | at most 0.1 % FS | 0.0339 % FS | ff_hot | extracted core | met |
| noise | at most 0.3 fF | 0.199 fF | ss_cold at 105 °C | extracted core | met |
| offset | ±2 fF, mean ± 3σ of 30 samples | −0.399 fF | tt at 105 °C | extracted core with mismatch | met |
| pm_diff | at least 60° | 88.2° | tt | extracted core | met |
| pm_cm | at least 50° | 81.8° | ss_cold | extracted core | met |
| power | at most 1 mW | 0.275 mW | tt | extracted core | met |
| startup | at most 25 cycles | 11 cycles | ss_cold | extracted core | met |
| model_gain | at most 1 % | 0.181 % | ss_hot | model against the extracted core | met |
| inl_stretch (stretch) | at most 0.05 % FS | 0.0328 % FS | ff_cold | extracted core | met |
| sndr_model (stretch) | at least 60 dB | 68.0 dB | ss_hot | model | met |
| ota: pm_diff | at least 60° | 88.2° | tt | drawn OTA, rest schematic | met |
| sc_cmfb: pm_cm | at least 50° | 81.5° | ss_cold | drawn CMFB, rest schematic | met |
| tg_switch: offset | ±2 fF, mean ± 3σ of 30 samples | +0.163 fF | tt at −40 °C | two drawn switches with mismatch | met |
| cap_array: offset | ±2 fF, mean ± 3σ of 30 samples | −0.407 fF | tt at −40 °C | drawn array with mismatch | met |
| pm_reset (project) | at least 45° | 82.0° | ss_cold | extracted core | met |
| input_range (project) | gm ratio at least 0.8 | 0.973 | ss_cold | extracted OTA | met |
| switch_ron (project) | at most 500 Ω | 257 Ω | ss_cold | extracted switch | met |
| drive_settle (project) | at most 90 µV | 16.5 µV | ss_hot | extracted core | met |
| mass_edge (project) | at most 20 ns | 5.83 ns | ss_hot | extracted core | met |
| reference_edge (project) | at most 20 ns | 7.30 ns | ss_hot | extracted core | met |
| edge_skew (project) | ±5 ns | −2.41 ns | ss_hot | extracted core | met |
| oxide_stress (project) | at most 20 mV | 19.7 mV | ff_cold | extracted core | met |
| gap_p1_p2 (project) | 5 ns to 30 ns | 8.60 ns | ff_cold | schematic generator, extracted loads | met |
| gap_p2_p1 (project) | 5 ns to 30 ns | 7.06 ns | ff_cold | schematic generator, extracted loads | met |
| early_reset (project) | at least 1 ns | 1.95 ns | ff_cold | schematic generator, extracted loads | met |
| strobe_lead (project) | 2 ns to 6 ns | 2.95 ns | ff_hot | schematic generator, extracted loads | met |
| stored_offset (project) | ±0.05 fF | −0.0079 fF | ff_cold | two drawn switches | met |
| cap_values (project) | at most 1 % | 0.062 % | tt | extracted array | met |

Noise is an estimate from two .noise runs at 105 °C, not a transient noise run, because ngspice's devices are silent in transient. The reset run gives the island charge that the opening reset switches freeze, and the transfer run the output noise at the sampling instant. Both leave out the band below fs/10, which the double sampling removes. The island capacitance is measured at the ports of the extracted array, OTA and switch. doc/noise.rst gives the breakdown and the attempts that brought the figure from 0.263 fF to 0.199 fF.

The model row compares the model's full-scale sensitivity with that of the transistor channel run at ΔC = ±200 fF at the same corner. The model reads 0.13 % to 0.18 % high at every corner. Its SNDR (stretch) is that of its Gaussian noise alone, because the model has no distortion term. The planted fault for the model (tests/faults/bootstrap_on_vss.patch, a driver whose bootstrap capacitor returns to vss) is caught by model_gain at 14.96 % (ss_cold) and 2.92 % (ss_hot). At ss_hot the transistor gain stays inside the gain row.

The crossings of the specification's ranges that no locked corner holds (slow transistors with cap low at 1.62 V, fast transistors at 1.62 V, fast transistors with cap high at 1.98 V, each at −40 °C and 105 °C) were run outside CI with `make crossings` on commit b6b4a46 and again on commit 06884cb, after the measurements moved into Python. Every row is met there except gain_tt and cap_values, which are typical-corner rows that the cap corners move by design. doc/crossings.rst has every figure of the second run. The model bench was not run at the crossings.

## Layout

Each drawn cell is one Magic Tcl script in layout/ that places the kit's generated devices and wires them with explicit shapes. `make layout` builds them into build/layout, and each has a configuration of kind analog in signoff/ whose sign-off runs Magic's and KLayout's DRC, netgen's LVS, a capacitance extraction and the cell's row at every corner.

| Cell | Size | Arrangement | Sign-off (CI run) |
| --- | --- | --- | --- |
| ota | 81.96 × 149.1 µm | input units ABBA over BAAB with end dummies, mirrored halves, the two 3 pF load capacitors side by side above the devices | SIGNOFF PASS, pm_diff 88.2° to 88.7° |
| sc_cmfb | 32.70 × 29.13 µm | four capacitors in one row, switch pairs mirrored about the centre | SIGNOFF PASS, pm_cm 81.5° to 90.1° |
| tg_switch | 32.45 × 22.0 µm | a and b on opposite sides, bootstrap and pump capacitors beside the devices | SIGNOFF PASS, offset within ±0.163 fF |
| cap_array | 113.5 × 69.1 µm | 4 × 7 common-centroid core in a dummy ring, vgp and vgn in lanes of equal length | SIGNOFF PASS, offset within ±0.407 fF |

The sign-off decks do not hold the kit's rule capm.10 (a MIM capacitor must not straddle nwell, diff, tap, poly, li1 or met1). `make capm-check` stands in for it: checks/capm_clear.drc allows no shape of those layers under any MIM, and it finds none in the four cells. Each configuration has a planted layout fault (tests/faults/), which LVS catches.

## Commands

You need ngspice, Magic, netgen, KLayout, Icarus Verilog, Python 3 with pytest, numpy and matplotlib, and `signoff`, the project's sign-off tool, which this project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something else failed.

| Command | What it does |
| --- | --- |
| `make test` | the model's self-checking testbench in Icarus Verilog and the pytest tests of every measurement |
| `make model-test` | the model's testbench alone |
| `make layout` | builds the four drawn cells into build/layout |
| `make capm-check` | the MIM clearance check on each drawn cell |
| `make channel` | the channel bench at the typical corner |
| `make crossings` | the block benches and the channel at the crossings, and writes doc/crossings.rst |
| `make datasheet` | runs the benches that the datasheet plots and writes doc/plots/*.png |
| `make rows SIGNOFF_RUNS=DIR RUN_LABEL=...` | writes the datasheet's table of rows from the folders of a whole sign-off |
| `signoff run signoff/hosta_charge.toml` | every channel row at every corner on the extracted core, and the model row |
| `signoff run signoff/CELL.toml` | the sign-off of one drawn cell |
| `.ci/run` | installs what CI uses, runs the tests, the layouts, the clearance check and every sign-off, and prints the open items |

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| stp, stn | inout | stators P and N, the virtual grounds |
| mass | output | proof-mass drive, 0 V while p1 is high and vr otherwise |
| outp, outn | output | differential output, valid at the falling edge of `sample` |
| sample | output | sample strobe for the converter, high inside p2 |
| clk | input | 500 kHz clock, 50 % duty, high selects p1 |
| en | input | high runs the channel; low removes the bias and holds p1 |
| ibias | input | 10 µA bias current into the pin |
| vcm | input | common mode of inputs and outputs, 0.9 V |
| vr | input | excitation reference, 0.9 V |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Simulation cost

Every ngspice run uses one thread, at reltol 1e-4 with Gear integration. The CI run above took 782 s on 8 cores. The table gives each step, and the time of each bench from the file times of its run folders, so each figure is the wall time of one-thread runs on a machine that ran about eight at once. The block benches ota_ac and driver have no row and are not run by `signoff run`; `make crossings` runs them.

| Step or bench | Runs | Time of all runs | Longest run |
| --- | --- | --- | --- |
| installs, `make test`, `make layout`, `make capm-check` | | 18 s | |
| `signoff run signoff/hosta_charge.toml` | | 624 s | |
| channel (8 cycles) | 5 | 146 s | 32.0 s (ss_cold) |
| inl (24 cycles) | 5 | 413 s | 92.2 s (ss_cold) |
| settle | 5 | 216 s | 46.1 s (ss_cold) |
| offset (5 cycles) | 60 | 1081 s | 22.3 s |
| startup (40 cycles) | 5 | 641 s | 141.2 s (ss_cold) |
| stability (.ac) | 5 | 217 s | 54.3 s (ff_cold) |
| noise (.noise) | 5 | 271 s | 63.4 s (ss_hot) |
| model (block runs, noise runs, 8 channel cycles, two model runs) | 5 | 401 s | 87.9 s (ff_cold) |
| switch_ron | 2 | 35 s | 17.7 s (ss_cold) |
| phase | 5 | 34 s | 8.6 s (ff_cold) |
| ota_cm, cap_values | 2 | 1 s | |
| planted faults reference_in_phase (gain_tt) and bootstrap_on_vss (model_gain at five corners) | 6 | 151 s in all | |
| `signoff run signoff/ota.toml` (stability) | 5 | 63 s in all, 221 s of runs | 56.4 s |
| `signoff run signoff/sc_cmfb.toml` (stability) | 5 | 46 s in all, 170 s of runs | 43.2 s |
| `signoff run signoff/tg_switch.toml` (injection, injection_offset) | 65 | 24 s in all, 124 s of runs | 3.6 s |
| `signoff run signoff/cap_array.toml` (array) | 60 | 7 s in all, 25 s of runs | 0.6 s |

## Files

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the top level `charge_amplifier` |
| layout/ | one Magic script a drawn cell |
| checks/ | the MIM clearance check |
| benches/ | ngspice testbenches, the sensor model and the shared bench surroundings |
| measure/ | the measurement scripts that the benches and the model bench call, one module a bench |
| model/ | the real-number model, its testbench, the model bench and the decks of its block runs |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the script that tabulates them |
| doc/ | the datasheet with its plots and their script, the design review table, the noise attempts, the crossings, and a note for each design failure |
