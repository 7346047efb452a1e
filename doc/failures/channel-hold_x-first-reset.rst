hold_x's first reset after a change to the high range is weak at ss_cold
========================================================================

With hold_x on p1x, which stays at vss through the low range, hold_x no longer switches there, so its charge pump never runs. At ss_cold its bootstrap top then sits at 0.60 V, two thresholds below vdd, where a running pump keeps it at 1.62 V. The range_change testbench raises range in the middle of the third p2. The fourth p1 is hold_x's first on-phase, and with its gate at about 0.95 V it moves the C2X outer plates only from 0.80 V to 0.84 V and from 1.01 V to 0.92 V toward vcm. The residual charge reaches the fourth sample, which reads 255.4 mV against a settled 220.2 mV, so ``invalid_samples`` is 2 at ss_cold against a limit of 1. In the fifth p1 the top stands at 2.41 V and the reset is complete. tt, ss_hot, ff_cold and ff_hot read 1 invalid sample, because a lower threshold or a higher supply leaves the idle top higher.

transfer_x has the same weak first on-phase, and the plan places it in the sample that may be wrong. After a change inside p2 only the rest of that p2 is free, and hold_x cannot close there without hold_x and transfer_x sharing the plate, so no order of the generator's outputs gives both switches a pumped on-phase before the next sample. The change needs a switch whose bootstrap stays charged while it is held off, or a hold_x pulse in the low range that opens before p1e falls, so that its charge is absorbed by the reset. Neither was made at first, so the row stayed missed at ss_cold.

The mend is the pulse. In the low range p1x now rises with p1 and falls a fixed delay later (116 ns at tt and 73 ns to 184 ns over the corners on the drawn generator), so hold_x resets the C2X plates and runs its pump in every cycle, and it opens at least 790 ns before p1e falls, while the reset loop still holds the islands. At ss_cold the fourth sample now reads 220.23 mV against a settled 220.22 mV, and ``invalid_samples`` is 1 at every corner, the sample whose p2 the change cuts short.

Seen in ``signoff sim signoff/hosta_charge.toml range_change`` at every corner before and after the mend, and in a copy of the ss_cold run's deck that saved the C2X plates and hold_xp's bootstrap nodes.
