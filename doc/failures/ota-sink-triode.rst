NMOS sinks in triode at ss_cold
===============================

The NMOS cascode bias is a drop device under two cascode units. With 1.5/3 µm sink units and a 1.5/2.5 µm drop device, the sinks sat at 0.19 V of Vds against 0.24 V of Vdsat at ss_cold. The sinks were in triode and the DC gain was 67.3 dB at ss_cold. The sinks are now 2/2 µm units with a lower Vdsat (0.16 V at ss_cold, 0.25 V at ss_hot), and a 1/2 µm drop device holds them at 1.25 to 1.5 times Vdsat over the corners.

Seen in the scratch open-loop gain deck that became ``benches/ota_ac.spice`` (``gain_db``), at ss_cold.
