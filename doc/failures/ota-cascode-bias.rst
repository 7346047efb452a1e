PMOS cascode bias left no room at the top of the swing
======================================================

The first PMOS cascode bias was a diode-connected PMOS from vdd, and the top current sources' Vsd rose from 0.24 V at ss_cold to 0.31 V at ss_hot. The stack that replaced it, a 2/1 µm drop device under two cascode units, still gave 0.28 V at ss_hot. At outp = 1.175 V the folding cascode then had 0.13 V of Vsd against 0.10 V of Vdsat, its gds rose tenfold and the gain at a differential output of 0.55 V fell to 64.9 dB. Widening the drop device to 3.5/1 µm sets the top Vsd at 0.18 V (ss_cold) and 0.25 V (ss_hot), which follows the Vdsat of the top units, and the swing gain is now 69.5 dB at ss_hot.

Seen in the scratch open-loop gain deck that became ``benches/ota_ac.spice`` (``gain_swing_db``), at ss_hot.
