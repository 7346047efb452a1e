vbcm replica missed the output common mode
==========================================

The first replica for vbcm was built from width-scaled copies (one fifth) of the top, cascode and sink devices and a plain NMOS copy of half the tail. The tail copy ran at 1.28 V of Vds against 0.17 V for the real tail, so the sink copy carried the wrong share of the current. Under the CMFB's steady state, cmfb = vbcm + (output common mode - vcm), the output common mode settled at 0.888 V at ss_cold. Adding a width-scaled copy of the input pair made it worse (0.855 V), because copies as narrow as 0.8 µm do not match the full-width devices, whose threshold shift depends on width in the kit's models. The replica now holds one unit instance of every device of a half circuit, which has three or six of each, and its input-pair copy has its gates on inp and inn. The output common mode is now within 0.1 mV of vcm at every corner.

Seen in the scratch operating-point deck with an ideal common-mode loop (the one in ``benches/ota_cm.spice``), at ss_cold.
