Noise of the channel
====================

The noise row is estimated from two .noise runs of the channel held in one phase (benches/noise.spice). The reset run gives the differential island charge that the opening reset switches freeze, and the transfer run gives the differential output noise at the sampling instant. Both are referred to ΔC through the sensitivity 2·vr/C2 and added in power. The band below fs/10 is left out, because the double sampling removes it. C2, Cref and the island capacitance are measured at the ports of an array, an OTA at its operating point and an open reset switch in the same deck, so a drawn cell brings its extracted capacitance. The bench also prints the reset part against its kT/C floor, √(2kT·C_island)/(2·vr), as noise_reset_ratio.

With the range extension hold_x resets the C2X outer plates to vcm. In the high range it runs on p1x, which equals p1, so C2X is on the island when p1e freezes it, and C2X joins C2 in the transfer phase, where the transfer part is referred through 2·vr/(C2 + C2X). In the low range p1x is a pulse of 73 ns to 184 ns at the start of every p1, so hold_x opens while the reset switches still hold the island, and each outer plate then floats with a fixed charge until the next p1. The island therefore sees C2X only in series with its plate (the array's bottom plate, two open switches and the wire), and the kT/C and injection that hold_x leaves on the plate are part of the frozen charge, so they cancel at the sample and add no term of their own. Before the pulse, hold_x opened at the fall of p1, after the island was frozen, and its kT/C on the floating plates was a third term. The attempts below were made before the extension.

The reset and transfer loops are single-pole, so the noise that they sample falls with the capacitance at the OTA output and not with the OTA's gm. Inside the OTA the input pair gives about half the noise power, the PMOS top units a fifth, the sinks a tenth and the pair's flicker noise above fs/10 most of the rest (per-device contributions of a .noise run at ss_hot). The OTA therefore carries a 3 pF MIM load on each output, and its inner changes only keep the top and sink share low without losing headroom.

Island capacitance and the reset part
-------------------------------------

The reset part is not a kT/C term of the island, so it does not grow as √C_island. In the reset run at ss_hot, 84 % of its power comes from the OTA and 15 % from the two reset switches. hold_xp, hold_xn, hold_p and hold_n give 0.2 % each, because the noise of a driven plate only moves charge between the island's own capacitors and the island charge changes only through the reset switch. The OTA noise that the island freezes is the output noise of the reset loop, whose bandwidth is set by the capacitance at the output, so the frozen charge grows as C_island/√(C_out + C_island).

Two runs at ss_hot and 105 °C show the law. The first is the noise bench of commit d0c5082. The second is a scratch copy in which hold_x stays open in the low range, so that C2X floats in both phases and the island sees it only in series with its 85.6 fF plate. Both add ngspice's per-device totals to the .noise runs (a summary every 1000 points), and the terms were computed from those totals with measure/noise.py.

.. list-table::
   :header-rows: 1

   * - Run
     - Island
     - Island noise in the reset run
     - Reset part
     - Transfer part
     - Floating C2X part
     - noise_ff
   * - noise bench as committed
     - 5300 fF
     - 67.5 µV
     - 0.199 fF
     - 0.095 fF
     - 0.046 fF
     - 0.225 fF
   * - hold_x open in the low range
     - 4534 fF
     - 70.9 µV
     - 0.179 fF
     - 0.095 fF
     - none
     - 0.202 fF

Fitted to the two runs, the island noise voltage falls as 1/√(C_out + C_island) with C_out = 2.94 pF, close to the OTA's 3 pF load. With that law the island before the extension (4.39 pF, from its floor of 0.119 fF) gives 0.175 fF from the 0.199 fF of today, which is the 0.176 fF measured then. A √C_island law gives 0.181 fF. The extension therefore raised the reset part through its island capacitance alone. Resetting C2X in every p1 costs 0.023 fF of noise_ff in the low range, through the floating C2X part and the island capacitance, and the release of hold_x onto the floating plates also sets the offset (Offset by mismatch group).

Attempts
--------

Every figure below is noise_ff of `signoff sim CONFIG noise --corner ss_cold` (ss transistors, 1.62 V, cap high, run at 105 °C) on the schematic view. Each attempt is a copy of spice/ota.spice with the changes listed, run through a scratch configuration under build/ that includes signoff/hosta_charge.toml. The copies are not kept. Rows 1 to 11 used the array of 7.76 µm units and rows 12 to 15 the array of 7.53 µm units (drawn for 125 fF as extracted), so C2 reads 857 fF and 809 fF at cap high.

.. list-table::
   :header-rows: 1
   :widths: 4 50 12 34

   * - #
     - OTA change from the committed OTA of 44939ee
     - noise_ff
     - Other figures, and why it was left
   * - 1
     - none (six 6/0.75 µm input units a side, top units 36/1.5 µm, sinks 2/2 µm)
     - 0.267 fF
     - reset part 1.86 times its floor
   * - 2
     - top units 18/1.5 µm, sinks 2/4 µm, cascode bias rescaled
     - 0.254 fF
     - top and sink gm fell by a third, the noise by 5 %
   * - 3
     - as 2, input units 12/0.75 µm
     - 0.239 fF
     - less flicker and a higher gm/Id
   * - 4
     - as 2, input units 6/1.5 µm
     - 0.252 fF
     - the longer gate adds island capacitance for little gain
   * - 5
     - as 3, top units 12/1.5 µm
     - 0.232 fF
     - top units 45 mV above Vdsat at ss_hot
   * - 6
     - as 5, tail units 15/1 µm (90 µA)
     - 0.226 fF
     - top units 17 mV above Vdsat at ss_hot
   * - 7
     - as 6, input units 16/0.75 µm, top units 16/1.5 µm
     - 0.227 fF
     - ota_ac at ss_hot: gain_swing_db 63.4 against the 68 dB budget
   * - 8
     - as 7, input units 12/1 µm
     - 0.236 fF
     - more island capacitance, no more gm
   * - 9
     - tail 90 µA, input 12/0.75 µm, top 38/1.5 µm with 4 µA cascode units, sinks 2/4 µm
     - 0.239 fF
     - ota_ac at ss_hot: gain 79.8 dB, gain_swing_db 74.4; inl 0.054 % FS at ff_cold against 0.038 % FS for row 1
   * - 10
     - as 9, input units 16/0.75 µm and 20/0.75 µm
     - 0.235 fF and 0.234 fF
     - the input capacitance grows as fast as the gain
   * - 11
     - as 9, with 1.5 pF and 2.5 pF MIM loads on the outputs
     - 0.209 fF and 0.197 fF
     - settle 0.020 % FS at ss_hot with 2.5 pF
   * - 12
     - as 9, cascode units back at 6.3 µA, sinks 3/4 µm
     - 0.239 fF
     - inl 0.053 % FS at ff_cold, so the higher tail current, not the low cascode current, costs the INL
   * - 13
     - row 1 with input units 12/0.75 µm, sinks 2/4 µm, and 2.5 pF and 3.5 pF loads
     - 0.193 fF and 0.185 fF
     - inl 0.032 % FS at ff_cold; sinks 30 mV into triode at ss_hot, gain 70.3 dB, gain_swing_db 66.2
   * - 14
     - as 13 with 2.5 pF, sinks 2.5/3 µm and the sink cascode bias at 1/2.5 µm
     - 0.200 fF
     - every device at least 87 mV above Vdsat at ss_hot with the outputs at ±0.275 V; gain 75.6 dB, gain_swing_db 70.5, inl 0.039 % FS at ff_cold, settle 0.021 % FS at ss_hot
   * - 15
     - as 14 with 3 pF loads (the OTA as committed)
     - 0.1955 fF
     - reset part 0.173 fF (1.47 times its floor), transfer part 0.092 fF

On the extracted core (the four drawn cells extracted, the phase generator and the drivers as schematics) the CI run of 2026-12-23 on commit b6b4a46 gives 0.1994 fF at ss_cold and ss_hot and 0.1889 fF at ff_cold and ff_hot, all at 105 °C. The reset part is 0.176 fF, 1.48 times its floor of 0.119 fF, and the transfer part 0.093 fF. The extracted OTA input adds 366 fF to each island.
