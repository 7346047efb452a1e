Noise estimate left C2X out
===========================

With C2X added to the array, the noise bench still referred the transfer part through 2·vr/C2 in either range and weighted only C2's outer plate in the island charge of the reset run. In the high range the transfer part therefore read half its size in fF. In the low range the estimate missed the charge that hold_x leaves on the floating C2X plates when it opens after the island is frozen, about 95 % of which reaches C2 in the transfer phase. The noise bench now reads the range from its transient, weights c2xp and c2xn in the island charge by C2X's share, probes the C2X outer plate alone for its own capacitance, and adds the kT/C of that plate in the low range as a third term. In the first runs after the mend, with the array from its schematic at tt and 105 °C, the low range read 0.211 fF (reset 0.188, transfer 0.087, floating C2X 0.043) and the high range 0.224 fF (transfer 0.123).

Seen in ``signoff sim`` of the noise bench at tt in both ranges, on the development configuration with the schematic array.
