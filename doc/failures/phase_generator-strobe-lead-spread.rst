Strobe lead spread too far over corners with long-channel delay
===============================================================

The first cut delayed p2 behind p2e with two inverters of 4 µm (NMOS) and 2 µm (PMOS) channel length. The lead (``strobe_lead_ns``) was 7.6 ns at tt, 4.8 ns at ff_cold and 12.3 ns at ss_hot, a spread of 2.6 to 1 that cannot fit a window of 2 ns to 6 ns. Minimum-length inverters loaded by PMOS gate capacitance spread about 1.8 to 1 between ff_cold and ss_hot, so the lead delay now uses six such stages and gives 2.65 ns to 4.80 ns. The gap delays keep their long channels because the 5 ns to 30 ns window tolerates the wider spread.

Seen in a scratch copy of ``benches/phase.spice`` with the kit models, at tt, ff_cold and ss_hot.
