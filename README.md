# hosta-charge

hosta-charge is a fully differential switched-capacitor charge amplifier on SKY130 for a differential MEMS capacitive accelerometer. It reads plates of 1 pF + ΔC and 1 pF − ΔC (|ΔC| ≤ 200 fF full scale) at 500 kS/s and gives a differential voltage of about 2.4 mV/fF for the incremental converter that will follow it on the same die. The two-phase cycle keeps the correlated double sampling of the single-ended charge amplifier, so the OTA's offset and flicker noise are taken out in the reset phase. The swing is differential and the pedestal of the virtual-ground switches is common mode. A 1 pF MIM reference capacitor at each input, driven in antiphase to the proof mass, cancels the baseline, so only ΔC reaches the feedback capacitors. Every block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1.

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

Every figure below comes from the whole `signoff run signoff/hosta_charge.toml` of 2026-12-23, made on the circuits, benches and measurements of the commit that added this table, on the schematic view (no block is drawn yet). Each is the worst over the corners that the row names. Rows marked (project) are the project's own, and guard the findings of the design review (doc/design_review.rst). The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C, cap high), ss_hot (1.62 V, 105 °C, cap high), ff_cold (1.98 V, −40 °C, cap low) and ff_hot (1.98 V, 105 °C, cap low).

| Row | Limit | Worst figure | Where | Status |
| --- | --- | --- | --- | --- |
| gain_tt | 2.28 to 2.52 mV/fF | 2.398 mV/fF | tt | met |
| gain | 2.0 to 2.9 mV/fF | 2.169 mV/fF (highest 2.661) | ss_hot (ff_cold) | met |
| inl | at most 0.2 % FS | 0.0345 % FS | ff_cold | met |
| settle | at most 0.1 % FS | 0.0348 % FS | ff_hot | met |
| noise | at most 0.3 fF | 0.263 fF | ss_cold at 105 °C | met |
| offset | ±2 fF, mean ± 3σ of 30 samples | ±0.536 fF | tt at 105 °C | met |
| pm_diff | at least 60° | 86.3° | ff_cold | met |
| pm_cm | at least 50° | 79.9° | ss_cold | met |
| power | at most 1 mW | 0.276 mW | tt | met |
| startup | at most 25 cycles | 10 cycles | ss_cold | met |
| model_gain | at most 1 % | not measured, the model is not written | | open |
| inl_stretch (stretch) | at most 0.05 % FS | 0.0345 % FS | ff_cold | met |
| sndr_model (stretch) | at least 60 dB | not measured, the model is not written | | open |
| pm_reset (project) | at least 45° | 81.8° | ss_cold | met |
| input_range (project) | gm ratio at least 0.8 | 0.960 | ss_cold | met |
| switch_ron (project) | at most 500 Ω | 257 Ω | ss_cold | met |
| drive_settle (project) | at most 90 µV | 5.4 µV | ff_hot | met |
| mass_edge (project) | at most 20 ns | 5.19 ns | ss_hot | met |
| reference_edge (project) | at most 20 ns | 7.78 ns | ss_hot | met |
| edge_skew (project) | ±5 ns | −0.80 ns | ss_hot | met |
| gap_p1_p2 (project) | 5 ns to 30 ns | 8.28 ns (longest 22.7 ns) | ff_cold | met |
| gap_p2_p1 (project) | 5 ns to 30 ns | 6.96 ns (longest 23.5 ns) | ff_cold | met |
| early_reset (project) | at least 1 ns | 1.73 ns | ff_cold | met |
| strobe_lead (project) | 2 ns to 6 ns | 2.75 ns (longest 4.53 ns) | ff_hot | met |
| cap_values (project) | at most 1 % | 0.109 % | tt | met |

Noise is an estimate from two .noise runs at 105 °C, not a transient noise run, because ngspice's devices are silent in transient. The reset run gives the island charge that the opening reset switches freeze, and the transfer run the output noise at the sampling instant. Both leave out the band below fs/10, which the double sampling removes. The model row and the stretch row on the model are open, because the real-number model is not written yet. Open items are listed in `signoff/pending`, which CI prints.

## Commands

You need ngspice, Python 3 with pytest, and `signoff`, the project's sign-off tool. The tests of the measurement scripts run with

    make test

The channel at the typical corner, printing its figures, runs with

    make channel

The whole sign-off of every row at every corner runs with `signoff run signoff/hosta_charge.toml`, and `.ci/run` runs the tests, the sign-off and prints the open items. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something else failed.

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

Every ngspice run uses one thread, at reltol 1e-4 with Gear integration. One whole-channel cycle costs about 2.7 s of CPU: `signoff sim signoff/hosta_charge.toml channel --corner tt -j 1` took 21.4 s of user CPU for 8 cycles, including the parse and the operating point. The whole run above took 5 min 24 s on 8 cores and 35.5 CPU-minutes. The table gives the time of each bench in that run, taken from the file times of each run folder, so each figure is the wall time of a one-thread run on a machine that ran about seven at once. The block benches ota_ac and driver have no row and are not run by `signoff run`. Run them with `signoff sim signoff/hosta_charge.toml ota_ac --corner tt`.

| Bench | Runs | CPU of all runs | Longest run |
| --- | --- | --- | --- |
| channel (8 cycles) | 5 | 101 s | 22.8 s (ss_cold) |
| inl (24 cycles) | 5 | 275 s | 61.2 s (ss_cold) |
| settle (6 normal cycles and 3 cycles of 40 µs, 132 µs in all) | 5 | 152 s | 33.3 s (ss_cold) |
| offset (5 cycles) | 60 | 781 s | 15.8 s |
| startup (40 cycles) | 5 | 441 s | 96.5 s (ss_cold) |
| stability (.ac) | 5 | 191 s | 46.4 s (ss_hot) |
| noise (.noise) | 5 | 116 s | 28.7 s (ss_hot) |
| switch_ron | 2 | 34 s | 17.9 s (ss_cold) |
| phase | 5 | 6 s | 1.6 s (ff_cold) |
| ota_cm | 1 | 0.9 s | |
| cap_values | 1 | 0.2 s | |

## Files

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the top level `charge_amplifier` |
| benches/ | ngspice testbenches, the sensor model and the shared bench surroundings |
| measure/ | the measurement scripts that the benches call after each run |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and a note for each design failure |
