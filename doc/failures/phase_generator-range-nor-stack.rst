p1x rose late with the range device at the supply
=================================================

The first cut of the p1x gate stacked its two PMOS devices with range_b's at vdd and delay1's at late1x, each 2.4 µm wide, 1.4 times ``xmp_late1`` as the p2x gate's NMOS stack is 1.4 times ``xmn_drive2_b``. With range high, late1x stalled between 0.5 V and 0.75 V for 1.5 ns at ss_cold. The delay1 device had its source on the stack node, 0.22 V below vdd and with body effect, and the split's latch held late1x_pass low through the pass gate until late1x_b turned. p1x rose 1.76 ns after p1 and p1xb fell 59 ps before p1x rose, so ``pair_skew_ps`` read 59.4 ps at ss_cold against 50 ps.

delay1's device now sits at vdd and range_b's at late1x. At 3.0 µm each, p1x rose 0.26 ns after p1 at ss_cold and the pair read 48.6 ps there. At 3.84 µm each, which keeps the second front-end row at its height, p1x rises 0.08 ns to 0.11 ns before p1 and falls 0.02 ns to 0.11 ns after it at every corner. The slow edge is delay1's rise through its weak PMOS, on which a stronger stack switches later, so p1x now falls slightly late instead of early.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` with range high at tt, ss_cold and ff_cold on the drawn generator, and in a copy of that run's deck that saved late1x and the stack node.
