Shared guard-ring sides had contacts too close together
=======================================================

Neighbouring devices share the side of their guard rings. When the two devices have different widths, each generator places its side contacts at its own heights, and on the common side they fell closer than 0.17 µm. KLayout and Magic each reported 27 licon.2 errors. Every device but the last of its group now draws its right-hand side without contacts (``grc 0``), so each shared side carries the contacts of one device only.

Seen in ``signoff run signoff/tg_switch.toml --only drc,lvs -j 2`` on the first layout.
