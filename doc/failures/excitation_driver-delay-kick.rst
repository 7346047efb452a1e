Long-channel delay stages kicked their outputs past the rails
=============================================================

The break-before-make delays were first two inverters of 0.5 µm channel length. Their gate capacitance coupled each edge of the driving node onto the weakly held output, and the largest oxide voltage reached 1.73 V at ss_cold and 2.10 V at ff_cold. Making the first stage 1 µm long and the second one minimum made it worse (1.89 V and 2.30 V). The delay now comes from a minimum inverter driving a 20 fF cap_mim_m3_1, and the largest oxide voltage is 1.66 V at ss_cold and 2.01 V at ff_cold, which is the Miller kick of the input inverter.

Seen in the circuit of ``benches/driver.spice`` at ss_cold and ff_cold, checked device by device.
