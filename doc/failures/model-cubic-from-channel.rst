Channel transfer curve gave no distortion term
==============================================

A cubic fitted to the transistor channel's 11-point sweep from the inl bench at tt came out with the wrong sign for a gain that falls with the swing (a closed-loop term of −4.5e-4 per V², an expansion). The deviation from the endpoint line falls steadily from +49 µV at −160 fF to −2 µV at +160 fF, which is a drift over the 24 cycles of the sweep rather than a curve, because the sweep runs from −200 fF to +200 fF in time. The first samples of the model's own channel run drift by 60 µV to 130 µV from cycle to cycle in the same way. A fit to a short channel run would therefore model the drift. The model's cubic term is fitted instead to the OTA's swing run, 21 output levels over ±full scale at tightened tolerances (fit residual under 20 nV), and mapped through the closed loop. At tt it gives a third harmonic of about −106 dBc for the 180 fF sine, so the 0.011 % FS INL of the transistors is mostly not static distortion.

Seen in the inl bench at tt on the development configuration with the schematic array, and in the model bench at tt.
