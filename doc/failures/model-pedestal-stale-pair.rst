Pedestal deck stopped on the old phase generator
================================================

The model's pedestal run includes benches/injection_pair.spice, which still instantiated phase_generator with its eleven ports of before the range mode. With the range input and the p2x pair added, ngspice stopped with ``Too few parameters for subcircuit type "phase_generator"``, so the model bench failed at every corner, and the injection and injection_offset benches of the tg_switch configuration stopped in the same way. injection_pair.spice now drives range low through 1 kΩ, carries the estimated clock-line loads of the top level, and holds islands of 4.75 pF, because C2X is reset to vcm with C2 in either range and so is on the island when p1e opens.

Seen in the model bench at tt on the commit that added the range pin.
