Short top current sources cost the DC gain
==========================================

The top current sources were first drawn as 12/0.5 µm units of 15 µA. At 0.2 V of Vsd each unit had 10 µS of gds, which loaded the fold nodes more than the input pair did, and the DC gain was 64.3 dB at ss_hot. The units are now 36/1.5 µm, which keeps the same Vdsat (0.16 V at ss_hot), and with the cascode bias fix they run at 0.25 V of Vsd with 3 µS of gds. The DC gain at ss_hot is now 73.8 dB.

Seen in the scratch open-loop gain deck that became ``benches/ota_ac.spice`` (``gain_db``), at ss_hot.
