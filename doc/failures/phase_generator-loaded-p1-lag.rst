p1 rose into the reset transient on the loaded clock lines
==========================================================

With the clock-line loads of the top level (65 fF on p1, 40 fF on p1e) and the four range switches added, the channel testbench read ``oxide_excess_mv`` of 23.9 mV at ff_cold in the low range and 23.0 mV in the high range, against 19.7 mV before. The generator's outputs stayed within 10 mV of the rails and every pair within 46 ps, and no switch came above 8 mV. The reference driver set the figure. Its pull-down gate ``down`` stood at vdd, with a 3 mV kick from p1, while the reference node was 21 mV below vss. When p1e rises the reset switches close and the input common mode dips by about 25 mV, which pulls the reference down through CrefP and CrefN. p1 rose 0.56 ns after p1e at ff_cold, so the pull-down was still on through the dip.

The NMOS that discharges ``delay1`` is now 1.5 µm wide in place of 0.42 µm, and p1 rises 0.32 ns after p1e at ff_cold (0.64 ns at ss_cold). The pull-down lets go as the dip starts, its gate-to-reference pair reads at most 5.8 mV over the corners, and ``oxide_excess_mv`` is 10.6 mV to 12.5 mV at every corner and range. The input stages of the two excitation drivers set it now, kicked by the p1 and p1b edges. A width of 1.0 µm gave 0.37 ns and 11.8 mV on the same pair at ff_cold, too close to the point where the race is lost. The p1e lead at the falling edge is set by the stage's PMOS, and the added drain capacitance lengthened it by 0.05 ns to 0.16 ns.

Seen in ``signoff sim`` of the channel testbench at every corner and range, with cap_array simulated from its schematic, and of the phase testbench at every corner.
