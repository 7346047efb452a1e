Bootstrap bottom plate dipped below vss at turn-on
==================================================

At turn-on the bootstrap capacitor was switched onto the gate node while its bottom plate floated, because ground had just turned off and input was not yet on. Charging the gate node from the capacitor pulled the bottom plate to -0.17 V, and the devices with clk on their gate saw 1.79 V against a vdd of 1.62 V. A second ground device on a delayed copy of clkb did not fix it with a 1 µm delay inverter (-0.28 V), and with a 4 µm one it removed the dip but kicked its own gate to 1.85 V. The gate node now takes its first 0.8 V from vdd through precharge and release_hi, so input is already conducting when the capacitor is connected, and the largest oxide voltage fell to 1.64 V. The 18 mV left above vdd is clock feedthrough onto lift.

Seen in a one-instance scratch transient at ss_cold with a at 1.25 V, checked device by device.
