Ramps sized for the schematic left thin margins once drawn
==========================================================

The drawn wiring (7 fF to 18 fF on nodes that the schematic gave 5 fF) slowed the two ramps, so the rows of the phase testbench sat close to their limits. With the 5.2 µm phase1 capacitor (54 fF) and the 9.5 µm phase2_b load, gap_p2_p1 read 8.70 ns to 27.70 ns (ff_cold, ss_cold), gap_p1_p2 9.70 ns to 26.48 ns (ff_cold, ss_hot) and strobe_lead 3.41 ns to 5.73 ns (ff_cold, ss_cold).

The phase1 capacitor is now 4.2 µm (35 fF) and the load 8.5 µm. gap_p2_p1 reads 6.82 ns to 21.40 ns, which leaves about the same ratio to each limit, gap_p1_p2 8.20 ns to 22.39 ns and strobe_lead 2.90 ns to 4.94 ns. The load sets both the strobe lead and the p1 to p2 gap, so one size moved both rows away from their upper limits.

pair_skew read 44.4 ps at ff_cold with the first drawing, where p1b rose 44.4 ps before p1 fell. Once hold_xp and hold_xn left p1 and p1b for p1x and p1xb, that pair read 39.0 ps and the row 39.5 ps, set by the p2 pair (p2b rose 39.5 ps before p2 fell). At ff_cold every falling output lags its partner by 24 ps to 40 ps, and at ss_cold most lead theirs by up to 29 ps. Every driver NMOS and its cancel device 10 % wider moved the falling edges 8 ps to 13 ps earlier at ff_cold but 15 ps to 21 ps earlier at ss_cold, where p2b then fell 49.9 ps before p2 rose. Scaled between the two runs, the best width (3 % wider) would reach about 36 ps, so the drivers were left as they were.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` with range high at every corner on the drawn generator, before and after each change.
