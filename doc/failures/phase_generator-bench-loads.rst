Phase testbench loads hid the clock overshoot
=============================================

The phase testbench loaded each output with a MIM capacitor of 150 fF to 250 fF, the loads assumed when the drivers were sized. In the channel the same lines carry only 60 fF to 120 fF (the charge the drivers deliver per edge at tt and ss_cold), and the sc_cmfb loads p1b and p2b with twice the gate width of p1 and p2. With the capacitors the testbench read 15 mV beyond the rails at ss_cold and a pair skew of 132 ps, while the channel at the same corner showed p1eb 115 mV below vss and p2b 65 mV above vdd. Most of that excursion is charge from the other line of the pair and from the switches' own nodes, which a grounded capacitor cannot show.

The testbench now drives the blocks themselves: the six switches with their plates at vcm, both excitation drivers into 2 pF and the CMFB at its operating levels. It reads 116 mV beyond the rails at ss_cold for the same generator, close to the channel, and prints ``overshoot_mv`` beside ``skew_max_ns``. The generator is fed from its own branch, so ``idd_ua`` stays the block's own current.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` and ``channel`` at ss_cold, before and after the change of loads.
