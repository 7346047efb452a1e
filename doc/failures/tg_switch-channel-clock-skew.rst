Skewed clocks pull the drawn switch's inner nodes below vss
===========================================================

The switch_ron testbench drives clk and clkb from ideal complementary sources. In the channel, p1b falls about 0.15 ns before p1 rises, and p1 first dips 50 mV below vss as p1b falls. For that time ground, release_lo and lift_start are all off, so bottom, release and gate float, and the falling clkb pulls them down through the device overlaps and the drawn cell's wiring (gate to clk 1.2 fF, bottom to clk 1.6 fF under the bootstrap capacitor's plate). In the channel at ss_cold release and gate of the hold switches reach 90 mV below vss, an oxide voltage of 1.710 V at a vdd of 1.62 V, against 1.671 V for the schematic with its estimated wire loads. The phase generator's own outputs reach 69 mV above vdd (p2b) and 115 mV below vss (p1eb) in the same run, so the switch cannot hold its oxide to vdd there. The mend lies in the phase generator: p1b and p1 (and p2b and p2) switching together, with less overshoot.

Seen in a scratch rerun of the channel testbench at ss_cold, taken from ``signoff sim`` with tg_switch drawn, that computes the switch testbench's oxide pairs for all six switches and both drivers.

The phase generator now switches each true and complement output within 28 ps of each other in the channel and holds every output within 12 mV of the rails (see the notes on the phase generator). The channel testbench prints the largest oxide voltage of all six switches and both drivers less vdd as ``oxide_excess_mv``. It fell from 37.0, 64.5, 38.8, 35.6 and 25.8 mV to 14.5, 13.3, 11.8, 25.6 and 19.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot. No switch sets the figure any more. The excitation drivers set it at every corner. At tt, ff_cold and ff_hot it is the reference driver's pull-down, whose gate is still at vdd when the reference node is pulled 16 mV to 20 mV below vss through the sensor, as the mass driver releases its pull-up at the same edge.

Seen in ``signoff sim signoff/hosta_charge.toml channel`` at every corner, with the committed and the new phase generator.
