inb and upb needed more load once the cell was drawn
====================================================

With every shield in place, inb and upb still rose 16 mV and 18 mV above vdd at ss_cold, and oxide_stress was 17.6 mV, against 12 mV, 11 mV and 12.5 mV for the schematic. What couples them is spread over many small terms near the devices (up to upb 0.64 fF, inb to up 0.44 fF, and several near 0.3 fF), and moving the 1.2 fF from lift to upb to vss changed nothing. upb is pushed above vdd by the rising up while upb_p turns off, as in the schematic, and it had no load of its own. The crossings outside CI ran oxide_stress 3.3 mV above ss_cold before the driver was drawn, so 17.6 mV left no margin there.

An ideal 20 fF on upb alone left inb at 16.1 mV, and 14 fF more on inb brought the figure to 14.2 mV. inb_load now is 4 µm square (34 fF) in place of 3 µm (20 fF), and upb has a 20 fF unit of its own, placed right of the logic. oxide_stress is 14.3 mV at ss_cold and 11.6 mV at tt. The slower upb edge delays the pull-up a little: in the scratch runs the mass rise at ss_cold went from 4.32 ns to 4.63 ns.

Seen in scratch reruns of the ss_cold and tt channel decks of ``signoff sim signoff/hosta_charge.toml channel`` with ideal loads added to the extracted driver, and then in ``signoff sim signoff/hosta_charge.toml channel -j 2`` with the drawn units.
