hold_x's release on the floating C2X plates doubled the offset
==============================================================

In the low range hold_x resets the C2X outer plates to vcm in every p1 and opens at the fall of p1, after the reset switches have frozen the islands. The plates then float until the sample, so the charge that hold_x leaves on them goes almost whole into C2, and the mismatch of the two switches' charges becomes offset. With the extension the offset row read −0.86 fF (mean −0.053 fF, σ 0.267 fF at tt and −40 °C). Rerun with the mismatch of one group at a time, hold_x alone gives σ 0.255 fF, Cref 0.117 fF, the reset switches 0.033 fF, and the C2X units, the OTA and every other device under 0.005 fF each. The same reset of C2X keeps its 0.77 pF on the island and adds the kT/C of the floating plates, which costs 0.023 fF of the noise in the low range.

A scratch copy in which hold_x stays open through the whole low range, so that C2X keeps its charge in both phases, read an offset of 0.391 fF at −40 °C and 0.399 fF at 105 °C (σ 0.129 fF and 0.133 fF) and a noise of 0.202 fF at ss_hot, with gain, inl and settle unchanged at tt and ff_cold. It needs a clock pair of its own for hold_x (p1 in the high range, held off in the low range), made in the phase generator as p2x is, so the change is left to that block.

Seen in make offset-breakdown on commit d0c5082, and in signoff sim of the offset, channel, inl, settle and noise benches on a scratch copy of that commit.
