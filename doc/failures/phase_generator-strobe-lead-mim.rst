Strobe lead spread too far with a MIM capacitor on phase2_b
===========================================================

In the current generator the strobe lead is set by a single ramp: ``phase2_b`` is charged through the clock PMOS when clk rises, and p2 falls once the ramp crosses the next inverter's threshold. The first cut loaded ``phase2_b`` with a 5.3 × 5.3 µm MIM capacitor (56 fF) and charged it through a 0.42/0.5 µm PMOS. The lead (``strobe_lead_ns``) was 3.51 ns at tt, 7.71 ns at ss_cold, 5.86 ns at ss_hot, 2.10 ns at ff_cold and 2.12 ns at ff_hot, a spread of 3.7 to 1, and ss_cold broke the 6 ns limit. The PMOS current is lowest at the slow corners, and the MIM capacitor widens the spread further, because the slow corners use the high capacitor model and the fast corners the low one.

A 5 × 5 µm NMOS gate load, charged through a 0.42/0.15 µm PMOS, narrowed the spread only to 2.8 to 1, with 1.66 ns at ff_cold, below the 2 ns limit, and 4.59 ns at ss_cold. The block now uses a 9.5 × 9.5 µm PMOS gate load charged through a 1.2/0.15 µm PMOS. That load is inverted only below vdd - |Vtp|, so it shrinks at the slow corners, and the lead stays between 2.75 ns (ff_hot) and 4.53 ns (ss_cold).

Seen in a scratch copy of ``benches/phase.spice`` with the kit models, at all five corners.
