Phase testbench started from a transient operating point
========================================================

The phase testbench starts with en low, which holds p1 and p1e high and p2 low, but at ff_cold its operating point failed gmin stepping and source stepping, and ngspice fell back on a transient one. The latches of the four pairs could then start undecided, and signoff noted it on every run of the bench at that corner. The same happened with the drawn generator.

A ``.nodeset`` of the eight latch nodes at their held levels did not help: on the drawn generator source stepping still failed at ff_cold and the transient fallback ran again. The testbench now holds those nodes with ``.ic`` for the operating point only. The operating point then converges without the fallback at every corner and range, and the transient starts from the held state. Every figure is taken after en rises, so the start does not reach them.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` at ff_cold, before and after the change, with the generator as a schematic and as drawn.
