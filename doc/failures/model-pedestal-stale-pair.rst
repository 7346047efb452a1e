Pedestal deck stopped on the old phase generator
================================================

The model's pedestal run included benches/injection_pair.spice, which still instantiates phase_generator with its eleven ports of before the range mode. With the range input and the p2x pair added, ngspice stopped with ``Too few parameters for subcircuit type "phase_generator"`` and the model bench failed at every corner. The model now has its own pedestal deck with the current port list, range held at the run's value, the estimated clock-line loads of the top level, and islands of 4.75 pF, because C2X is reset to vcm with C2 in either range and so is on the island when p1e opens. benches/injection_pair.spice is not changed here, so the injection and injection_offset benches still stop on it.

Seen in the model bench at tt on the commit that added the range pin.
