p1xb fell late on the rise of the p1x pulse
===========================================

With the pulse gate in place and the predrivers unchanged, p1xb fell 34.9 ps after p1x rose at ff_cold in the low range, and 31.6 ps after it in the high range, where the pair had read 29.1 ps before. late1x now carries a third PMOS device and a wider NMOS stack, and in the high range two PMOS devices in parallel pull it up, so it rises at a different rate in each range and the two halves of the split answer it differently.

The rising edge of p1x is set by pre_p1x's NMOS and the falling edge of p1xb by pre_p1xb's PMOS. pre_p1x's NMOS at 0.5 µm (from 0.54 µm) took 8 ps off at ff_cold but 22 ps at ss_cold, where p1xb then fell 35.6 ps before p1x rose. pre_p1xb's PMOS at 1.3 µm gave +22.3 ps at ff_cold and −36.3 ps at ss_cold. Between the two, 1.26 µm gives +27.1 ps and −27.6 ps in the low range, and the p1x pair stays within 27.6 ps at every corner in both ranges. The other edge of the pulse moved by under 1 ps.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` at ff_cold and ss_cold in both ranges for each size, and at every corner with the size kept.
