Phase generator stopped when the splitter pass gate was widened
===============================================================

In the first splitter the input node was driven by a minimum inverter (0.42/1.0 µm), and the complement path's pass gate fed a keeper latch of minimum-length 0.42 µm inverters. With the pass gate widened from 0.42/1.0 µm to 0.7/1.4 µm or 1.0/2.0 µm, the keeper held the complement node and pulled the splitter input back through the pass gate, so no output toggled after en rose. The node that feeds each splitter is now driven by a 1.0/2.4 µm inverter and the keepers are 0.3 µm long. Both wider pass gates then ran with the same timing as the 0.42/1.0 µm one, which is kept.

Seen in a scratch copy of ``benches/phase.spice`` with the kit models, at ss_cold and ff_cold.
