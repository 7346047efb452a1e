Cancelling device on lift did nothing once the cell was drawn
=============================================================

An NMOS of 0.64 µm with its gate on clkb and both terminals on lift was added, so that the falling clkb takes back the charge that the rising clk puts on lift. In the schematic it brought the largest oxide voltage at ss_cold from 1.639 V to 1.623 V with the estimated wire loads, and from 1.645 V to 1.629 V without them. In the drawn cell it made no difference: 1.6273 V with the device and 1.6274 V without it, because the lift track runs beside the clkb track and couples 1.8 fF to it, which already does the same. The device was removed and the track order is kept for that reason. With the capacitors beside the devices the coupling is 1.6 fF.

The remaining excess in the drawn cell is 1.626 V at ss_cold, where lift overshoots as it returns to vdd at turn-off, and 1.985 V at ff_hot (vdd 1.98 V), where the bench's own clkb line, driven through 50 Ω, peaks 5 mV above vdd.

Seen in scratch runs of the switch_ron testbench at ss_cold, on the schematic with the device added and on the extracted cell with it removed from the netlist, and in ``signoff sim`` of switch_ron on the drawn cell at ss_cold and ff_hot.
