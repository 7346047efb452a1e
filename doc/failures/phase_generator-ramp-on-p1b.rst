The hold_x pulse ramp on p1b skewed the p1 pair
===============================================

The first cut of the hold_x pulse took the ramp's pull-down and its cut-off switch from p1b, so that done would fall only once p1 had fallen. The two gates and about 30 µm of new p1b track in the bottom channel loaded p1b alone, and at ff_cold the p1 pair went from +33.4 ps and −29.2 ps to +37.9 ps and −25.6 ps (p1b falling after p1 rises, and rising before p1 falls), 4.5 ps closer to the 50 ps limit.

The ramp now takes delay1, which drives late1 and late1x alike, so no output line carries more than before. done falls a few nanoseconds after delay1 has risen, when the delay1 device already holds late1x low, and p1x stays within 1 mV of vss from the end of its pulse to the next p1 (``p1x_rest_mv``). The gates, the new column and the track added about 6 fF to delay1 at first. At ff_cold early_reset moved from 2.78 ns to 3.10 ns and p1 rose 16 ps later after p1e, and ``oxide_excess_mv`` rose from 13.11 mV to 14.87 mV (low range) and from 13.88 mV to 15.70 mV (high range), set by the reference driver on p1. The delay1 capacitor is now 4 µm square (34 fF) instead of 4.5 µm (40 fF). early_reset reads 2.80 ns and p1 rises 0.411 ns after p1e as before, and the oxide row reads 13.96 mV and 14.42 mV.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` at every corner in both ranges on the drawn generator, with the ramp on p1b and then on delay1, and in ``signoff sim signoff/hosta_charge.toml channel`` at ss_cold and ff_cold in both ranges before the pulse and with each delay1 capacitor.
