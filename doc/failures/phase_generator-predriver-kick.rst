Predriver edges kicked the outputs beyond the rails
===================================================

With each pair split one stage ahead of its predrivers, and no added load, the pair skew stayed within 47 ps at every corner, but every output went 39 mV to 52 mV beyond the rails, and ``oxide_excess_mv`` read 43.7 mV at ss_cold and 38.7 mV at ff_cold. Each excursion came just before the output turned. The predriver edge reached the output through the driver's gate-drain capacitance while the device that was turning off still held the line only weakly, and the reset lines, which drive only two switches, moved the most. Slower predrivers reduce the kick but bring the skew back, because the output driver's threshold then sets the timing.

The opposite predriver of the pair moves the other way at the same moment. A MOS capacitor of the driver's size from it to each output cancels most of the kick, and a 4 × 4 µm MIM capacitor on every line takes the rest. The outputs now stay within 12 mV of the rails.

Seen in ``signoff sim`` of the phase testbench at every corner and of the channel testbench at ss_cold and ff_cold, with the variant schematic in a scratch configuration.
