ngspice measures that read off the grid
=======================================

Two block benches took figures from ngspice measures that do not interpolate as their names suggest. In the switch_ron and driver benches, a `meas ... when` on a fast edge returned the first time point past the threshold, so on_ns, off_ns and the driver's edge times read up to 0.08 ns late. In the phase bench, `meas avg` from 2.5 µs to 6.5 µs integrated only from the first point after the window's start to the last point before its end and divided by that shorter span, so idd_ua read 1.652 µA instead of 1.647 µA at tt. The benches now write their waveforms with `wrdata`, and measure/wave.py interpolates each crossing and integrates the whole window. Applying the old rules to the new waveforms gives the old figures exactly. No row judges these figures.

Seen in the switch_ron, driver and phase benches at tt and ss_cold, old and new decks on the same commit.
