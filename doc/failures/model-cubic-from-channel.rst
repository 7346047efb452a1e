Channel transfer curve gave no distortion term
==============================================

A cubic fitted to the transistor channel's 11-point sweep from the inl bench at tt came out with the wrong sign for a gain that falls with the swing (a closed-loop term of −4.5e-4 per V², an expansion). The deviation from the endpoint line falls steadily from +49 µV at −160 fF to −2 µV at +160 fF, which is a drift over the 24 cycles of the sweep rather than a curve, because the sweep runs from −200 fF to +200 fF in time. The first samples of the model's own channel run drift by 60 µV to 130 µV from cycle to cycle in the same way. A fit to a short channel run would therefore model the drift. The model's cubic term is fitted instead to the OTA's swing run, 21 output levels over ±full scale at tightened tolerances (fit residual under 20 nV), and mapped through the closed loop. At tt it gives a third harmonic of about −106 dBc for the 180 fF sine, so the 0.011 % FS INL of the transistors is mostly not static distortion.

Seen in the inl bench at tt on the development configuration with the schematic array, and in the model bench at tt.

The drift was then separated from the curve with a second sweep in the opposite order (`make inl-order`, doc/inl_order.rst). In the low range the two orders give the same INL at every corner (0.0330 % and 0.0329 % FS at ff_cold), but the deviations are mirror images in time, not in ΔC: each order's deviation at its k-th point equals minus the other's. Their mean at each ΔC, which holds the static curve, gives 0.0026 % FS at tt and 0.0138 % FS at ff_cold. The moving node is the output common mode. The channel benches start the CMFB node from a computed level, and the common mode still settles from about 1.2 mV off at the first INL point at ff_cold, by a factor of 0.53 a cycle as the switched capacitors of the CMFB refresh. At full scale the output common mode moves the differential output by about a tenth of its own error, 138 µV at the first point, which is the bow of the sweep. With ΔC held at full scale the differential output settles by the same factor, and after 12 cycles every node is within 1 µV, so nothing drifts in steady operation. The row's figure keeps the start transient, which only makes it read high.

Seen in `make inl-order` on commit be9d70f, and in a copy of its ff_cold run with ΔC held at +200 fF that saved the common mode, the CMFB node and the bootstrap nodes.
