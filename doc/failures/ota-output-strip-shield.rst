Output drains faced bias strips across shared ring sides
========================================================

The first OTA layout kept the output tracks between vss and fold tracks in every channel and gutter, but it left the device rows themselves unchecked. Neighbouring devices share one ring side, so the outer strips of two devices run side by side 1.14 µm apart over the whole finger and into the channel. In the PMOS cascode row the outn and outp drains of the units beside the two pcasc diodes and beside the vbcm replica faced pcasc and vbcm strips, and in the NMOS cascode row the outn drain of xncas_n0 faced the ncasc_drop source of xnc_diode0. The extraction showed 1.1 fF from each output to vbcm and 0.5 fF from outn to ncasc_drop. The cell passed DRC, LVS and its pm_diff row, and these couplings are small, but they broke the rule that outputs never run beside bias lines without a grounded shield.

Each of those five ring sides now carries a met1 line the length of the strips, landed on the row's vss tracks, and the vdd ring tie on the four PMOS sides is left out. The output coupling to vbcm fell to 0.5 fF and that to ncasc_drop to 0.2 fF, and DRC and LVS still pass.

Seen in ``signoff extract signoff/ota.toml ota``, by summing the coupling capacitors of build/extracted/ota.spice for each output and bias net.
