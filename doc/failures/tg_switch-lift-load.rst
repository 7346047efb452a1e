More capacitance on lift did not stop its clock kick
====================================================

At the rising clk edge lift_off turns off before lift_start turns on, because at ss_cold Vtn plus abs(Vtp) exceeds vdd. For that part of the edge nothing holds lift at vdd, and the overlap of both devices lifts it above vdd while the switch gate is still at vss. With the 5 fF estimated wire load the largest oxide voltage was 1.639 V at a vdd of 1.62 V, and 1.645 V without it. A load of 15 fF on lift brought it to 1.632 V only. The kick falls roughly as the inverse of the node capacitance, so holding it to vdd would have needed hundreds of femtofarads, which lift_start would then have to pull down from the bootstrap capacitor at every turn-on.

Seen in scratch runs of the switch_ron testbench at ss_cold with the lift load changed in the switch netlist.
