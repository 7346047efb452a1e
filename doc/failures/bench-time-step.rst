Bench print step capped the time step
=====================================

The first channel benches ran `.tran 0.2n 16u`. ngspice takes the print step as the largest time step when none is given, so every cycle took about 5,000 points and 39 s of CPU, and a whole sign-off would have needed several core-hours. The transient benches now give a maximum step of 20 ns (`.tran 1n T 0 20n`), the error control refines the steps around every edge, and a cycle takes about 1,000 points.

Seen in the channel bench at tt.
