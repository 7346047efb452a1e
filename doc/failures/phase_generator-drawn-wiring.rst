Drawn wiring slowed the generator's chains
==========================================

The schematic carried 5 fF on each inner node. Drawn, the split and latch nodes carry 10 fF to 12 fF, the predriver nodes 7 fF, the phase1 ramp node 17.7 fF beside its 54 fF capacitor, and each output line 13 fF inside its slice. Every stage is slower, so the rows of the phase testbench moved with the drawn generator: gap_p2_p1 from 23.4 ns to 27.7 ns at ss_cold, strobe_lead from 4.98 ns to 5.71 ns at ss_cold, and pair_skew from 36.4 ps to 44.4 ps at ff_cold. At ff_cold every falling output now lags the rising one of its pair by 24 ps to 45 ps. Each row is still met, so no size was changed.

The first layout gave p1b a feedback spine down to the phase2 gate and p2 and p2b spines of different depths, so p1b carried 24.6 fF of wiring against 13.7 fF on p1, and p2 27.3 fF against 24.3 fF on p2b. The pair skew at ff_cold was 45.0 ps. Matching stubs (a spine on p1 as long as that of p1b, and p2b's run on as deep as p2's) brought the pairs to 21.9 and 24.7 fF and 27.3 and 26.6 fF, but the skew read 45.7 ps, because p1's fall came 20 ps later and p1b then rose 45.7 ps before p1 fell. The stubs are kept, since the lines of each pair must carry equal wiring. The crossed levels of the split nodes and of the predrivers coupled each node to its complement by 2.3 fF and 2.0 fF, which their opposite edges double. A vss track between the crossed levels of each channel brought the skew to 44.8 ps and the strobe lead to 5.71 ns. The column of the delay1 ramp first ran 0.76 µm beside p1's stub and took 1.5 fF from it. Moved 1.7 µm away, it takes 0.8 fF, and the skew reads 44.4 ps.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` at every corner and range, with the generator as a schematic and as drawn, and in the extracted netlist of each layout.
