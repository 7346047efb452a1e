Lift lost its coupling to bottom when the bootstrap capacitor moved
===================================================================

With the bootstrap capacitor over channel A, its bottom plate covered the lift track and coupled 2.6 fF from lift to bottom. Once the capacitor stood beside the rows, 0.8 fF was left, and the largest oxide voltage of the switch_ron testbench at ss_cold rose from 1.6264 V to 1.6300 V. The excess is lift overshooting vdd as lift_off pulls it back at turn-off. Setting that one capacitance back to 2.6 fF in the new extracted netlist gave 1.6267 V. A further 1 fF from lift to vss lowered the figure by only 0.14 mV. Restoring eleven of the other changed capacitances one at a time, among them those of bottom to clk, clkb, gate and vdd and the 1.8 fF from lift to clkb, moved it by at most 0.74 mV.

Channel A now has bottom directly below lift, and both tracks run on past the last device to the drop of the bootstrap bottom plate, so lift couples 2.5 fF to bottom. The a track moved to the bottom of the channel, with the vss track carried along it to keep a and b apart. The figure is back to 1.6263 V at ss_cold.

Seen in ``signoff sim signoff/hosta_charge.toml switch_ron --corner ss_cold -j 2`` on the first layout with the capacitors beside the devices, and in scratch reruns of that deck at ss_cold with single extracted capacitances changed.
