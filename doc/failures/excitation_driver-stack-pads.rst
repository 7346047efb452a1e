Via stack pads too small, then too close to the pump capacitors
===============================================================

Where a met4 line drops through via3 and via2 to a met2 track, the first layout drew a met3 pad of 0.4 µm square (0.16 µm²), and Magic reported 39 met3.6 errors and KLayout 13 m3.6. The pads are now 0.64 µm tall. The taller pad on the pump_b track then stood 1.28 µm below the MIM of the pump capacitors, and Magic reported 3 capm.11 errors (1.34 µm to unrelated met3) and KLayout one capm.2b_a (1.2 µm from the bottom plate). The top row of capacitors was raised by 0.2 µm.

Seen in ``signoff run signoff/excitation_driver.toml --only drc,lvs -j 1`` on the first layout.
