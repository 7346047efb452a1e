Sensor model lost plate charge at coarse time steps
===================================================

The first sensor model carried the moving part of each plate as a B source with a current of ddt(dC * V). ngspice takes that derivative outside its truncation-error control, so with a 20 ns maximum step the charge moved by a 0.9 V plate step came out 1 % to 1.5 % wrong, and the first whole-channel runs read 0.57 V to 0.60 V of differential output at +200 fF against the 0.48 V that the charge balance gives. The model now sets the charge dC * V as a voltage on a 1 pF holding capacitor and copies that capacitor's current into the plate, so the integration is a capacitor's and is under the error control. A plate step on a 100 pF node then matches the charge balance within 2e-6, at a 20 ns and at a 0.05 ns maximum step.

Seen in the channel bench at tt and in a scratch deck of the sensor alone.
