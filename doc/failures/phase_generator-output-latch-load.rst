Heavier output loads let the pair drift over temperature
========================================================

With the split at the output drivers, a latch of cross-coupled inverters of a third of the driver's width on each pair of outputs, and an 8 × 8 µm MIM capacitor on every output, the outputs stayed within 19 mV of the rails and ``oxide_excess_mv`` read 15.4 mV at ss_cold and 10.6 mV at ss_hot. The pair skew, however, reached 99 ps at ss_hot (p1eb falling after p1e rose) against 2 ps at ss_cold. In a pair one output rises through a PMOS while the other falls through an NMOS, and at 1.62 V their strength ratio moves strongly with temperature, so the heavier the load, the larger the drift. A stronger latch did not help, because its own inverters follow the same ratio. The outputs now carry 32 fF each, and the skew is held by giving both halves of each pair the same order of pull-up and pull-down stages.

Seen in ``signoff sim`` of the phase testbench at every corner and of the channel testbench at ss_cold, ss_hot and ff_cold, with the variant schematic in a scratch configuration.
