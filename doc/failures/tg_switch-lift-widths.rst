Wider lift devices left the clock kick in place
===============================================

Widening lift_off from 0.42 µm to 1 µm, so that it holds lift further into the rising clk edge, gave a largest oxide voltage of 1.642 V at ss_cold against 1.639 V before. Widening lift_start to 1 µm, so that it takes lift over sooner, gave 1.643 V. Each device adds as much overlap capacitance to the clock as it adds drive, so the charge that reaches lift during the part of the edge when neither device conducts stays the same.

Seen in scratch runs of the switch_ron testbench at ss_cold with the device widths changed in the switch netlist.
