# hosta-charge datasheet

hosta-charge is a fully differential switched-capacitor charge amplifier for a differential MEMS capacitive accelerometer, built on SKY130 from nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone. The sensor's two plates of 1 pF + ΔC and 1 pF − ΔC (|ΔC| ≤ 200 fF full scale) are read once a clock cycle at 500 kS/s, and the channel gives a differential voltage of about 2.4 mV/fF that an incremental converter on the same die samples at the falling edge of the `sample` strobe. The channel needs no trim and no digital logic: its enable and its range are pins. A static `range` pin doubles the full scale to ±400 fF while keeping the same output swing, and the channel runs at any clock from 125 kHz to 500 kHz with its bias current scaled in proportion.

The two-phase cycle keeps the correlated double sampling of the single-ended charge amplifier. The OTA's offset and flicker noise are stored in the reset phase and removed in the transfer phase, and because every node pair is differential the pedestal of the virtual-ground switches is common mode and the swing is twice that of a single-ended channel. A 1 pF MIM reference capacitor at each input is driven in antiphase to the proof mass, so only ΔC reaches the feedback capacitors.

## Block diagram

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

| Block | Contents |
| --- | --- |
| ota | folded-cascode fully differential OTA, NMOS input pair, 3 pF MIM load on each output, biased from ibias |
| sc_cmfb | switched-capacitor common-mode feedback onto the OTA's sinks |
| tg_switch | transmission gate with a bootstrapped NMOS gate and half-width dummies on its b side, ten in the channel |
| cap_array | C2P, C2N, C2XP and C2XN (6 units each, 750 fF) and CrefP and CrefN (8 units each, 1 pF) in a 4 × 10 common-centroid core with a dummy ring |
| excitation_driver | bootstrapped NMOS switch to vr and NMOS switch to vss, break-before-make, for the mass and the reference |
| phase_generator | non-overlapping p1, p1e, p2 and p2x with their complements and the sample strobe, from clk, en and range |

## Operation

While clk is high the channel is in the reset phase (p1). Each OTA output is shorted to the opposite input through a bootstrapped switch on the early phase p1e, the outer plates of C2 sit at vcm, the mass is at 0 V and the reference drive at vr. p1e opens first and freezes the charge on the input nodes. When p1 falls the mass steps to vr and the reference drive to 0 V, and after a non-overlap gap the transfer phase (p2) connects C2 to the outputs, so the OTA moves the charge ΔC·vr onto each C2. At the end of p2

    Vod = outp − outn = 2·(vr − Δvicm)·ΔC/C2 · 1/(1 + 1/(A·β))

where Δvicm is the step of the input common mode that the baseline charge (C0 − Cref)·vr causes when Cref differs from the 1 pF plate C0, A is the OTA's gain and β the feedback factor. With vr = 0.9 V and C2 = 750 fF the sensitivity is 2.4 mV/fF at tt, so full scale is about 480 mV differential and ±240 mV on each output. The MIM corners move C2 and Cref together by about ±14 %, so the sensitivity spans 2.2 mV/fF (cap high) to 2.7 mV/fF (cap low).

In the low range p2x stays at vss, so transfer_x never closes. C2X is reset to vcm with C2 in every p1 and its outer plates float from the fall of p1 until the next p1.

When en is low the OTA's bias is removed, the phase generator holds p1, and the outputs carry no valid sample. The startup row counts the clock cycles from power-up, with vdd ramped from 0 V in 10 µs, to the first sample after which every sample is valid.

## Operating modes

The figures in this section come from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8.

### Range

The `range` pin selects the full scale. In the high range the transfer switches transfer_xp and transfer_xn close on p2x together with the C2 switches, so C2X joins C2 and the feedback capacitance doubles. Each output then swings the same ±240 mV at tt for twice the ΔC, and the converter's input range does not change.

| range | Full scale | Feedback capacitance | Sensitivity at tt | Gain band over the corners |
| --- | --- | --- | --- | --- |
| low | ±200 fF | C2, 750 fF | 2.437 mV/fF | 2.0 to 2.9 mV/fF (gain row) |
| high | ±400 fF | C2 + C2X, 1.5 pF | 1.220 mV/fF | 1.0 to 1.45 mV/fF (gain_x2 row) |

The hub holds `range` static, but a change is taken at any time. p2x is gated inside the phase generator, so a change in the middle of a transfer only cuts that transfer's p2x short or starts it late. The sample after a change may be wrong, and the one after it is valid. Discard one sample after every change of range. The range_change row judges this with a change in the middle of p2 in either direction, and counts every later sample that is not within 0.1 % FS of its range's settled output.

In the high range the input-referred noise in fF is larger, because the output noise of the transfer phase is referred through half the sensitivity. In the low range the floating C2X plates add their own frozen charge to the noise (see How noise is estimated).

### Rate and bias

The channel runs at any clock from 125 kHz to 500 kHz with ibias scaled in proportion. No device changes. The OTA's bias follows ibias, and the phase generator, the drivers and the switches draw charge once a cycle, so the supply power falls with the rate. The gaps between the phases and the strobe lead are set inside the phase generator and do not scale.

| Clock | ibias | Samples | Supply power at tt |
| --- | --- | --- | --- |
| 500 kHz | 10 µA | 500 kS/s | 0.276 mW (power row) |
| 250 kHz | 5 µA | 250 kS/s | not run |
| 125 kHz | 2.5 µA | 125 kS/s | 0.070 mW (power_lp row) |

The slowest point, 125 kS/s at 2.5 µA, is the one that is judged, because the OTA is then deepest in weak inversion and every hold lasts longest at 105 °C. The intermediate rate of 250 kS/s is not simulated.

### Rows of the modes

These rows are the project's own. The specification's rows keep range low and 500 kS/s. "Worst at" names the corner and the mode of the run.

<!-- modes: written by doc/rows.py from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8 -->
| Configuration | Row | Limit | Typical | Worst | Worst at | View | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hosta_charge | gain_x2 | 1 to 1.45 mV/fF | 1.22 | 1.359 mV/fF | ff_cold range=1 | extracted core | met |
| hosta_charge | inl_x2 | at most 0.2 % FS | 0.01659 | 0.05425 % FS | ff_cold range=1 | extracted core | met |
| hosta_charge | settle_x2 | at most 0.1 % FS | 0.009911 | 0.0327 % FS | ff_cold range=1 | extracted core | met |
| hosta_charge | noise_x2 | at most 0.6 fF | 0.2313 | 0.2395 fF | ss_hot range=1 temp=105 | extracted core | met |
| hosta_charge | oxide_stress_x2 | at most 20 mV | 10.9 | 12.41 mV | ss_cold range=1 | extracted core | met |
| hosta_charge | pair_skew | at most 50 ps | 26.47 | 36.41 ps | ff_cold range=1 | schematic phase generator, extracted loads | met |
| hosta_charge | range_change | at most 1 samples | 1 | 1 samples | tt | extracted core | met |
| hosta_charge | gain_lp | 2 to 2.9 mV/fF | 2.436 | 2.7 mV/fF | ff_cold ibias=2.5u period=8u | extracted core | met |
| hosta_charge | settle_lp | at most 0.1 % FS | 0.004377 | 0.05081 % FS | ff_hot ibias=2.5u period=8u | extracted core | met |
| hosta_charge | power_lp | at most 0.1 mW | 0.06972 | 0.06972 mW | tt ibias=2.5u period=8u | extracted core | met |
| hosta_charge | model_gain_x2 | at most 1 % | 0.03344 | 0.1336 % | ff_cold range=1 | model, parameters from the extracted core | met |

Figures from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8.
<!-- end of modes -->

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| stp, stn | inout | stators P and N, the virtual grounds |
| mass | output | proof-mass drive, 0 V while p1 is high and vr otherwise |
| outp, outn | output | differential output, valid at the falling edge of `sample` |
| sample | output | sample strobe for the converter, high inside p2 |
| clk | input | 125 kHz to 500 kHz clock, 50 % duty, high selects p1 |
| en | input | high runs the channel, low removes the bias and holds p1 |
| range | input | static CMOS level: low gives ±200 fF full scale, high ±400 fF |
| ibias | input | bias current into the pin, 10 µA at 500 kHz and in proportion to the clock below it |
| vcm | input | common mode of inputs and outputs, 0.9 V |
| vr | input | excitation reference, 0.9 V |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | −40 °C to 105 °C |
| Clock | 125 kHz to 500 kHz, 50 % duty, through 50 Ω with 1 ns edges in every testbench |
| range | a static level through 1 kΩ, low unless a row says otherwise |
| vr | 0.9 V through 50 Ω |
| vcm | 0.9 V through 50 Ω |
| ibias | 10 µA at 500 kHz, 2.5 µA at 125 kHz, into the pin |
| Sensor | 1 pF ± ΔC on each plate, 1 pF of stator parasitic to vss on each side |
| Output load | 1 pF on each output, 50 fF on `sample` |

The testbench sources feed the channel through these source impedances, and every figure in this datasheet was taken with them.

## Connecting the incremental converter

The converter samples outp and outn at the falling edge of `sample`. The strobe falls 2 ns to 6 ns before p2 falls at every corner (the strobe_lead row), while the transfer loop is still closed, so the sample is taken on a settled, driven output. After p2 falls the outputs return to the reset level, so a converter that samples later than the strobe reads the wrong value.

Each output drives up to 1 pF of converter input to vss, which is the load the settling, stability and noise rows were taken with. A larger load slows the transfer loop and must be checked against the settle and pm_diff rows. The output common mode is held at vcm (0.9 V) by the CMFB, and each output swings about ±240 mV at tt and up to ±270 mV at cap low around it. The converter's inputs must therefore accept 0.6 V to 1.2 V. The strobe input of the converter should not exceed 50 fF.

To average, take the mean of every 16 consecutive samples. The model's SNDR row is judged that way (31.25 kS/s after averaging).

## Connecting the sensor

The stators connect to stp and stn, the proof mass to mass. The rows are taken with 1 pF of stator parasitic to vss on each side. When the two parasitics differ, the input common-mode step Δvicm of the transfer phase (see Operation) moves a different charge through each of them, and the channel reads an offset of

    ΔC_offset = −ΔCstator·Δvicm / (2·vr),   ΔCstator = Cstp − Cstn

Δvicm follows the MIM corner. The model bench measures −28.4 mV at cap high, +29.7 mV at cap low and +0.1 mV at tt (CI run of commit 3a5b0e8). The term is static, so the hub's offset trim removes it, but it must be budgeted. doc/stator_offset.rst gives the offset at ΔC = 0 of the extracted core with 1.1 and 0.9 pF and with 1.2 and 0.8 pF at every corner (`make stator-offset`). With 1.2 and 0.8 pF (ΔCstator = 0.4 pF) the formula gives +6.3 fF at cap high and −6.6 fF at cap low, and the channel reads +6.58 fF to +6.59 fF and −5.79 fF to −5.87 fF. At tt, where Δvicm is near zero, the channel still reads +0.69 fF. Other terms therefore add 0.07 fF to 0.2 fF of the sign of ΔCstator for every 0.1 pF of it. Budget the formula plus 0.2 fF for every 0.1 pF of ΔCstator.

## Performance

The table lists every row that the sign-off judges in the low range at 500 kS/s: the specification's rows in the configuration hosta_charge, the project's own rows that guard the design review's findings, and the row of each drawn cell in its own configuration. The rows of the range mode and the rate scaling are in Operating modes. "Typical" is the figure at tt, "worst" the figure nearest its limit over the corners that the row names. "Extracted core" means that ota, sc_cmfb, tg_switch and cap_array are simulated from their layouts with extracted capacitance, while phase_generator and excitation_driver, which are not drawn, are schematics. signoff labels such a row "on the schematic" because not every block in it is extracted. A row with a temperature in "worst at" was run at that temperature at the named corner. The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −40 °C, cap high), ss_hot (1.62 V, 105 °C, cap high), ff_cold (1.98 V, −40 °C, cap low) and ff_hot (1.98 V, 105 °C, cap low).

<!-- rows: written by doc/rows.py from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8 -->
| Configuration | Row | Limit | Typical | Worst | Worst at | View | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hosta_charge | gain_tt | 2.28 to 2.52 mV/fF | 2.437 | 2.437 mV/fF | tt | extracted core | met |
| hosta_charge | gain | 2 to 2.9 mV/fF | 2.437 | 2.701 mV/fF | ff_cold | extracted core | met |
| hosta_charge | inl | at most 0.2 % FS | 0.008922 | 0.03156 % FS | ff_cold | extracted core | met |
| hosta_charge | settle | at most 0.1 % FS | 0.005561 | 0.01614 % FS | ff_cold | extracted core | met |
| hosta_charge | noise | at most 0.3 fF | 0.2176 | 0.2248 fF | ss_cold temp=105 | extracted core | met |
| hosta_charge | offset | -2 to 2 fF | -0.8556 | -0.8556 fF | tt temp=-40, 3sigma of 30 samples | extracted core | met |
| hosta_charge | pm_diff | at least 60 deg | 88.25 | 88.25 deg | tt | extracted core | met |
| hosta_charge | pm_cm | at least 50 deg | 90.04 | 81.85 deg | ss_cold | extracted core | met |
| hosta_charge | power | at most 1 mW | 0.2762 | 0.2762 mW | tt | extracted core | met |
| hosta_charge | startup | at most 25 cycles | 10 | 11 cycles | ss_cold | extracted core | met |
| hosta_charge | model_gain | at most 1 % | 0.01966 | 0.0995 % | ss_hot | model, parameters from the extracted core | met |
| hosta_charge | inl_stretch | at most 0.05 % FS (stretch) | 0.008922 | 0.03156 % FS | ff_cold | extracted core | met |
| hosta_charge | sndr_model | at least 60 dB (stretch) | 68.37 | 66.99 dB | ss_hot | model, parameters from the extracted core | met |
| hosta_charge | pm_reset | at least 45 deg | 82.82 | 82.82 deg | tt | extracted core | met |
| hosta_charge | input_range | at least 0.8 | not run at tt | 0.9728  | ss_cold | extracted OTA | met |
| hosta_charge | switch_ron | at most 500 ohm | not run at tt | 257.4 ohm | ss_cold | extracted switch | met |
| hosta_charge | drive_settle | at most 90 uV | 3.027 | 16.28 uV | ss_hot | extracted core | met |
| hosta_charge | mass_edge | at most 20 ns | 3.489 | 5.779 ns | ss_hot | extracted core | met |
| hosta_charge | reference_edge | at most 20 ns | 4.308 | 7.371 ns | ss_hot | extracted core | met |
| hosta_charge | edge_skew | -5 to 5 ns | -1.253 | -2.349 ns | ss_hot | extracted core | met |
| hosta_charge | oxide_stress | at most 20 mV | 11.19 | 12.48 mV | ss_cold | extracted core | met |
| hosta_charge | gap_p1_p2 | 5 to 30 ns | 14.46 | 8.777 ns | ff_cold | schematic phase generator, extracted loads | met |
| hosta_charge | gap_p2_p1 | 5 to 30 ns | 12.72 | 7.143 ns | ff_cold | schematic phase generator, extracted loads | met |
| hosta_charge | early_reset | at least 1 ns | 3.459 | 2.029 ns | ff_cold | schematic phase generator, extracted loads | met |
| hosta_charge | strobe_lead | 2 to 6 ns | 3.553 | 4.983 ns | ss_cold | schematic phase generator, extracted loads | met |
| hosta_charge | cap_values | at most 1 % | 0.08609 | 0.08609 % | tt | extracted array | met |
| ota | pm_diff | at least 60 deg | 88.18 | 88.18 deg | tt | drawn OTA, rest schematic | met |
| sc_cmfb | pm_cm | at least 50 deg | 90.02 | 81.52 deg | ss_cold | drawn CMFB, rest schematic | met |
| tg_switch | offset | -2 to 2 fF | -0.2585 | -0.2585 fF | tt temp=-40, 3sigma of 30 samples | two drawn switches | met |
| tg_switch | stored_offset | -0.05 to 0.05 fF | -0.007162 | -0.00783 fF | ff_cold | two drawn switches | met |
| cap_array | offset | -2 to 2 fF | -0.4709 | 0.4756 fF | tt temp=-40, 3sigma of 30 samples | drawn array | met |

Figures from the CI run of 2026-12-23 on a clean clone of commit 3a5b0e8.
<!-- end of rows -->

## Main curves

The plots are made by doc/plots/make_plots.py, which `make datasheet` runs. It runs each bench it plots through signoff at the corners named below, on the extracted core. The plots here come from `make datasheet` on the sources of commit 3a5b0e8, the commit of the CI run in the table above, all in the low range at 500 kS/s. The layout plots come from the GDS that `make datasheet` writes.

### Transfer curve and INL

![Transfer curve and INL](plots/transfer_inl.png)

The differential output against ΔC over the 11-point sweep of the inl bench, at tt and at ff_cold, where the INL is largest (cap low gives the largest swing and the lowest β). The right panel shows the deviation from the endpoint line as a share of the output at ΔC = +200 fF.

### Settling of a full-scale step

![Settling of a full-scale step](plots/settling.png)

The settle bench at tt steps ΔC from 0 to +200 fF, back to 0 and to −200 fF, and compares each end-of-p2 sample after a step with the sample of a following cycle whose p1 and p2 are each held for five times their normal length (5 µs at 500 kS/s). The plot shows the step to +200 fF. The right panel shows the last 900 ns of phase 2 against the ±0.1 % FS band.

### Noise breakdown

![Noise breakdown](plots/noise.png)

The three terms of the noise estimate at ss_hot and 105 °C in the low range (see below), referred to ΔC, and their root-sum-square against the 0.3 fF limit.

### Loop gains

![Loop gains](plots/loop_gain.png)

The loop gain of the differential loop and the common-mode loop in the transfer phase, and of the differential loop in the reset phase through the virtual-ground switch, from the stability bench at tt. Each crossover is marked with its phase margin.

### Model spectrum

![Model output spectrum](plots/model_spectrum.png)

The output of the real-number model at tt for a 180 fF sine at 999.45 Hz, averaged over 16 samples to 31.25 kS/s, on a coherent record of 4096 averages. The noise floor is the model's Gaussian noise of one sample, set from the noise estimate at the corner of the run. The model's cubic term puts its harmonics about 106 dB below the tone at tt (thd_db), below the noise floor of one bin, so the SNDR is set by the noise.

## How noise is estimated

ngspice's devices are silent in a transient run and it has no periodic noise analysis, so the noise row is an estimate from two .noise runs of the channel held in one phase, at 105 °C. The reset run gives the differential charge that the opening reset switches freeze on the two input nodes, and the transfer run gives the differential output noise at the sampling instant. Both are referred to ΔC through the sensitivity 2·vr/C2 (2·vr/(C2 + C2X) in the high range) and added in power. In the low range a third term is added. hold_x opens after the island is frozen and leaves kT/C on each floating C2X outer plate, and the share C2X/(C2X + Cplate) of that charge reaches C2 in the transfer phase, where Cplate is the plate's own capacitance (the array's bottom plate, two open switches and the wire, 84.7 fF as extracted at tt). The band below fs/10 is left out, because the double sampling removes it. The input nodes' capacitance is measured at the ports of an extracted array, an extracted OTA at its operating point and an extracted open switch, so the kT/C part uses the drawn capacitance. doc/noise.rst gives the breakdown and the design steps that brought the figure down.

## Capacitance views

The feedback and reference capacitors are judged on the extracted array. Magic's extraction adds a plate-to-plate fringe capacitance to every MIM unit, so the extracted array reads about 4.7 % above the schematic. The unit is 7.53 µm square, drawn for 125 fF as extracted (118.0 fF in the schematic). The table gives the view each capacitance comes from.

| Capacitance | Value | View |
| --- | --- | --- |
| C2P, C2N | 750 fF at tt within 1 % (cap_values row) | extracted array |
| C2XP, C2XN | 750 fF at tt within 1 % (cap_values row) | extracted array |
| CrefP, CrefN | 1 pF at tt within 1 % (cap_values row) | extracted array |
| C2 as the model uses it | C2 less the coupling of the far C2 plate onto each virtual ground, from an .ac run with the two plates in antiphase (737.0 fF at tt, against 749.8 fF for C2P in the cap_values bench, whose plates move in phase) | extracted array, at the corner of the run |
| Cref, plate, input node totals in the model | from an .ac run of the array, the OTA, an open switch and the sensor model | extracted cells, at the corner of the run |
| OTA output loads | 3 pF MIM on each output | extracted OTA |
| Sensor plates and stator parasitics | 1 pF each | testbench sensor model |
| Wires between blocks | 20 fF on the virtual grounds and outputs, 5 fF on cmfb, vbcm, c2p, c2n, c2xp, c2xn and ref | estimates in the top level, which is not drawn |
| Clock lines | 65 fF on p1 and p1b, 40 fF on p1e and p1eb, 55 fF on p2 and p2b, 45 fF on p2x and p2xb, 10 fF on `sample` | estimates from the floorplan in the top level, 0.15 fF/µm of met2 with vias |

## Real-number model

model/charge_amplifier.sv is a real-number SystemVerilog model of the channel. It computes one differential sample a clock cycle from the transfer equation, with the settling over the transfer time, the OTA's cubic term closed through the loop, the differential pedestal of the virtual-ground switches and a seeded Gaussian noise sample:

    v[n]   = 2·(vr − Δvicm)·ΔC[n]/CF · G · (1 − exp(−T2/τ)),   G = 1/(1 + 1/(A·β)),   τ = 1/(2π·β·GBW)
    Vod[n] = v[n] − (a3·G/β)·v[n]³ + Vinj + e[n]

CF is C2 in the low range and C2 + C2X in the high range, and β and Δvicm are those of the range. T2 = period/2 − 30 ns − 6 ns, the shortest transfer time that the gap and strobe rows allow (964 ns at 500 kS/s). The OTA's input is fitted as vid = b0 + vod/A + b2·vod² + a3·vod³ over 21 output levels across the full-scale swing, so A is the linear term of that fit and a3 its cubic term.

| Port | Type | Use |
| --- | --- | --- |
| clk | logic | clock, high selects the reset phase |
| en | logic | high runs the channel |
| delta_c_ff | real | ΔC in fF, read when clk falls |
| outp, outn | real | outputs in V, valid at the falling edge of `sample` |
| sample | logic | high in the transfer phase, falls with clk rising |

The range and the clock period are parameters (RANGE, PERIOD_NS), because the pin is static. The other parameters (VR_V, C2_FF, C2X_FF, A_DC, A3_PER_V2, BETA, GBW_HZ, DVICM_V, VINJ_V, NOISE_V, SEED) are set by the model bench at each corner from block runs of the extracted cells. C2 and C2X come from an .ac run of the array with each pair of plates in antiphase. The input node's capacitances, and so Δvicm and β, come from an .ac run of the array, the OTA, an open switch and the sensor model, with the C2X outer plates floating for the low range. A and a3 come from the OTA's swing run and GBW from its open-loop .ac run with a 1.8 pF load. Vinj comes from the island charges that two switches leave across p1e, and the noise from the noise estimate above at the corner's own temperature. The bench then runs the model in Icarus Verilog and the transistor channel at full scale of the run's range at the same corner, and prints gain_err_pct and the model's sensitivity against the transistors' (transistor_sens_mv_ff). In the low range it also runs a 180 fF sine near 1 kHz (131 cycles in a coherent record of 4096 averages of 16 samples) and prints sndr_db from the record with noise and thd_db (harmonics 2 to 5) from the same record without noise. In the high range only the gain is judged, and the sine records are not run.

The model bench in the CI run of commit 3a5b0e8, low range:

| Corner | C2 (fF) | Cref (fF) | Δvicm (mV) | β | A (dB) | GBW (MHz) | Noise (fF) | Model (mV/fF) | Transistors (mV/fF) | gain_err_pct | sndr_db | thd_db |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 737.0 | 999.4 | +0.1 | 0.170 | 78.1 | 18.2 | 0.192 | 2.4372 | 2.4367 | 0.020 | 68.4 | −106.2 |
| ss_cold | 838.0 | 1134.1 | −28.4 | 0.183 | 78.4 | 18.4 | 0.175 | 2.2116 | 2.2101 | 0.067 | 69.2 | −107.2 |
| ss_hot | 838.0 | 1134.1 | −28.4 | 0.184 | 76.0 | 13.9 | 0.225 | 2.2115 | 2.2093 | 0.100 | 67.0 | −96.7 |
| ff_cold | 643.6 | 875.0 | +29.7 | 0.156 | 78.5 | 23.3 | 0.163 | 2.6986 | 2.7010 | 0.089 | 69.8 | −109.7 |
| ff_hot | 643.6 | 875.0 | +29.7 | 0.157 | 76.7 | 17.6 | 0.211 | 2.6984 | 2.6990 | 0.019 | 67.6 | −97.8 |

High range (C2X equals C2 at every corner, 737.1 fF at tt):

| Corner | β | Δvicm (mV) | Model (mV/fF) | Transistors (mV/fF) | gain_err_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 0.296 | +0.1 | 1.2196 | 1.2200 | 0.033 |
| ss_cold | 0.315 | −23.9 | 1.1013 | 1.1011 | 0.016 |
| ss_hot | 0.316 | −24.0 | 1.1013 | 1.1009 | 0.033 |
| ff_cold | 0.275 | +25.6 | 1.3568 | 1.3586 | 0.134 |
| ff_hot | 0.277 | +25.6 | 1.3567 | 1.3582 | 0.108 |

The pedestal Vinj is at most 3.1 pV at every corner, because the two switches are alike at a corner without mismatch. The floating C2X outer node carries 100 fF to 104 fF of its own (c2x_node_ff), which sets the low range's β and Δvicm. The cubic term is 0.9e-5 to 7.1e-5 per V² of OTA input per output cubed, largest at ss_hot, which gives the lowest thd_db. The planted fault tests/faults/bootstrap_on_vss.patch (a driver whose bootstrap capacitor returns to vss) is caught by model_gain_x2 at 14.93 % (ss_cold) in the same CI run.

model/charge_amplifier_tb.sv is a self-checking testbench. It checks the full-scale output and its sign at ±200 fF in the low range and ±400 fF in the high range, zero output at ΔC = 0 without noise, the cubic term and a period of 8 µs, and that no output is unknown or NaN after en rises. `make model-test` runs it, and `make test` runs it with the pytest tests.

## Layout

The four core cells are drawn in Magic from the kit's device generators, one Tcl script a cell in layout/, and `make layout` builds them. Each has zero DRC errors in Magic and KLayout, an LVS match in netgen and a capacitance extraction that every channel row simulates.

| Cell | Size | Plot |
| --- | --- | --- |
| ota | 81.96 × 149.1 µm | ![ota](plots/layout_ota.png) |
| sc_cmfb | 32.70 × 29.13 µm | ![sc_cmfb](plots/layout_sc_cmfb.png) |
| tg_switch | 32.45 × 22.0 µm | ![tg_switch](plots/layout_tg_switch.png) |
| cap_array | 154.09 × 69.08 µm | ![cap_array](plots/layout_cap_array.png) |

The OTA's input units stand in two rows in common-centroid order with end dummies, and its two 3 pF load capacitors sit side by side above the devices. The array's 4 × 10 core is a common centroid inside a ring of dummy units. C2 fills the outer rows of the core and C2X the inner rows, with CrefP and CrefN side by side at both ends of every row. The map mirrors every vgp unit onto a vgn unit, so the vgp and vgn lanes are mirror images, and the c2xp and c2xn nets each take one track in the middle row gap, also mirror images. Every MIM capacitor stands beside the devices, never above them.

## Known limits

The kit's MIM rule capm.10 (a MIM capacitor must not straddle nwell, diff, tap, poly, li1 or met1) is held by neither sign-off deck. `make capm-check` stands in for it in CI and finds no such shape in the four cells. phase_generator and excitation_driver are not drawn, so the channel rows use their schematics with estimated wire loads. The channel's top level is not drawn either, so its wires between blocks and its clock lines are estimates (see Capacitance views).

The rate is judged at 500 kS/s and at 125 kS/s with 2.5 µA. The intermediate rates are not simulated. A change of range is judged with the pin moving in the middle of a transfer phase, not at every point of the cycle. The array keeps C2 in the outer rows of its core and C2X in the inner rows, so a linear gradient cancels within each pair but a diagonal gradient does not cancel between C2P and C2N.
