Output capacitor clamped to the generator's 30 µm limit
=======================================================

The OTA's output capacitors xload_p and xload_n are MIM units of 38.5 µm square (3 pF each). The kit's Magic generator for sky130_fd_pr__cap_mim_m3_1 carries wmax and lmax of 30 µm in its default parameters, and it clamps a larger request to 30 µm, with only a line on stderr ("Capacitor width must be <= 30"). A unit requested at 38.5 µm was drawn 30 µm square, about 1.8 pF, so LVS would have refused the size and an extracted run would have seen little more than half the output load.

The layout script now passes wmax 40 and lmax 40 with the unit's size, and the generator draws the 38.5 µm square that the schematic names. Neither the kit's KLayout deck nor Magic's full rules limit a MIM of this size, and the drawn cell passes both.

Seen in a scratch Magic batch run of the generator at 38.5 µm, made before the first build of ``layout/ota.tcl``, whose parameter list read back ``w 30.0 l 30.0``.
