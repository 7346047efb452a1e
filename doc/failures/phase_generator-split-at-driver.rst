Pass gate split at the output drivers kept the pair apart
=========================================================

The complement of each pair came one inverter after the true output, so it switched 100 ps to 200 ps late. The first mend fed the complement's driver from a pass gate of the inverter's size, with a weak latch between the pass gate's output and the inverter's. The p1b and p2 drivers took the pass gate from late1 and drive2_b, and the p1e driver from phase1_b. Two faults remained.

The latch on phase1_b held the p1e side high until phase1_buf had turned, and phase1_b is the slow edge of the phase 1 ramp, so the p2 to p1 gap grew from 23.1 ns to 27.2 ns at ss_cold. The pair skew fell only to 40 ps to 54 ps, always with the complement late when the true output rose, because a pass gate into a large driver is slower on a rising edge than the inverter beside it. The outputs still went 40 mV beyond the rails at ss_cold, and ``oxide_excess_mv`` read 39.1 mV at ss_cold and 26.3 mV at ff_cold. The split now sits one stage earlier, on a sharp node, with two inverters on either side.

Seen in ``signoff sim`` of the phase testbench at every corner and of the channel testbench at ss_cold and ff_cold, with the variant schematic in a scratch configuration.
