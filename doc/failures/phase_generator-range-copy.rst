First range chain left p2xb late and p2x early
==============================================

The first cut of the range chain gave p2xb a predriver of the p2x size (0.5/1.2 µm) and gated phase2 with a NAND of two 2 µm NMOS in series. In the phase testbench with the channel's loads and range high, p2xb fell up to 46 ps after p2x rose (ff_cold), and ``pair_skew_ps`` read 45.7 ps against a limit of 50 ps. Every switch loads clkb more than clk (the main PMOS, the NMOS dummy and the ground and release devices), as the CMFB and the strobe load p2b more than p2. The complement's predriver now has the size of the p2b one (0.6/1.45 µm), and the p2x pair stays within 31 ps at every corner.

p2x also rose 0.2 ns to 0.5 ns ahead of p2, while the two fell within 30 ps of each other. phase2 rises slowly from its ramp, and at low overdrive the stack of two 2 µm devices pulled harder than the single 1 µm device of ``drive2_b``, so the NAND switched first. With 1.4 µm devices p2x rises within 0.1 ns and falls within 0.03 ns of p2 at every corner.

Seen in ``signoff sim`` of the phase testbench at every corner with range high.
