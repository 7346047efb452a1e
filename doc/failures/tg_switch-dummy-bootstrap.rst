Bootstrapped NMOS dummy took its gate charge from b
===================================================

The first switch drove its half-width NMOS dummy from a bootstrap of its own, with the bottom plate tied to b during the dummy's on phase. The capacitor then supplies the dummy's gate charge from b, and that charge exactly offsets the channel charge that the dummy draws from b, so the dummy cancelled nothing and the capacitor's parasitics added a charge of their own that grew with V(b). With an 8 µm main device at 0.9 V the charge left on 4 pF at turn-off was -33.6 fC, the same with the dummy gate tied to vss, and -11.4 fC with the dummy bootstrap removed and the dummy gate on clkb. The dummy is now driven by clkb directly, and the main device was cut to 4 µm (250 Ω at ss_cold), which gives -3.8 fC (``injection_fc``).

Seen in a one-instance scratch transient of the switch with 4 pF on b, at ss_cold.
