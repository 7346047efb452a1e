Pair skew moved with the time steps at reltol 1e-4
==================================================

At reltol 1e-4 the phase testbench read p1b rising 40 ps before p1 fell at ff_cold with a 1.5 µm ``delay1`` pull-down, and 25 ps with a 1.0 µm one, although the two predrivers of the pair moved together in both. At reltol 1e-5 and at 1e-6 both widths read 26 ps. A tighter trtol at reltol 1e-4 still read 40 ps, so the error lies in the solution on the fast edges and not in the crossing interpolation. Against a limit of 50 ps an error of 14 ps is too large.

The phase testbench now sets reltol to 1e-5 for its own run. A run takes 13 s to 22 s in place of 6 s to 9 s, and the gaps, leads and strobe lead moved by at most 0.09 ns.

Seen in ``signoff sim`` of the phase testbench at ff_cold, and of a scratch copy of it with the configuration's reltol at 1e-5 and 1e-6.
