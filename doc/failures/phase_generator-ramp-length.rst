A 20 µm ramp device stopped the slow corners
============================================

The first sizing of the hold_x ramp used a 0.42/20 µm PMOS for its current. At ss_cold and ss_hot ngspice stopped with ``Fatal: Pclm = -0.00102272 is not positive`` in the kit's bin for that length, so those corners gave no figure. The device is now 10 µm long, which is also the longest that fits beside the clock inverter in the first front-end row, and a 4 × 4 µm PMOS gate capacitor sets the delay with it. A MIM capacitor could not stand over the row's met1 lines, and the PMOS gate loses its inversion charge near the trip point at the slow corners, so the pulse spreads 2.1 to 1 over the corners in a scratch deck, against 2.35 to 1 with an NMOS gate of the same size.

Seen in a scratch deck of the ramp and its two inverters with the kit models at every corner.
