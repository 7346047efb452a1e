Pump drop pads stood too close to the pump plates
=================================================

The pump capacitors' top plates reach their tracks through met3 pads on two met4 lines just right of the pump strips. With the lines at x = 2.4 µm and 3.2 µm, the pad on g:pump_a stood 0.39 µm from the bottom plate of cpump_a. A met3 shape wider than 3 µm needs 0.4 µm to unrelated met3, so Magic reported 8 errors (met3.3d) and KLayout 1 (m3.3cd). The lines now run at 2.5 µm and 3.3 µm.

Seen in ``signoff run signoff/tg_switch.toml --only drc,lvs,pex -j 2`` on the first layout with the capacitors beside the devices.
