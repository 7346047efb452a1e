Long logic tracks coupled the inner nodes past the rails
========================================================

The first layout placed the ten NMOS and eleven PMOS of the driver's logic in one row, the NMOS group first, so every logic net ran about 20 µm along the source and drain channel and again along the gate channel, 0.3 µm from the other logic nets. The extraction gave 1 fF to 5 fF between pairs of logic nets (down to up 4.9 fF, inb to up_seen 2.4 fF, in to inb 1.5 fF), against none in the schematic, whose estimated loads all go to vss. oxide_stress rose from 11.2 mV to 38.2 mV at tt in both ranges, set by up_seen against down, with inb 32 mV above vdd. With every coupling between two of the driver's signal nets moved to vss in the extracted netlist, and the totals kept, the figure was 9.8 mV, so the extra capacitance itself did no harm.

The logic now stands in two rows of aligned columns, PMOS below with gates up and NMOS above with gates down, so both devices of a gate share one gate line, and each output joins its two drains on a short met3 spine beside its column.

Seen in ``signoff sim signoff/hosta_charge.toml channel --corner tt -j 2`` on the first drawn driver, and in a scratch rerun of its tt deck with the couplings moved to vss.
