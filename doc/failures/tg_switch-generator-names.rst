Generated device cells were read back with other parameters
===========================================================

Magic's device generators name each cell by a short hash of its parameters, and two parameter sets can share one name: a 1 µm NMOS without right-hand ring contacts and a 2 µm one with them both became ``sky130_fd_pr__nfet_01v8_2HZ4NL``. When a file of that name is already in the folder, Magic reads it instead of drawing a new cell, so the second build of tg_switch took cells that the first build had drawn with other widths, and lost the instance names that the script relies on. The capacitors were then turned by the wrong amounts, and LVS reported a, clk, clkb and vss shorted to the substrate. The same can happen with a cell that another layout script wrote into build/layout.

The script now draws in an empty folder below build/layout and renames each generated cell after its instance (``tg_switch_main_n`` and so on) before it writes the cells beside tg_switch.mag.

Seen in ``signoff run signoff/tg_switch.toml --only drc,lvs -j 2`` after the second ``make build/layout/tg_switch.mag``.
