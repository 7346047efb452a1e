Output capacitors drawn over the device rows
============================================

The first OTA layout placed the two 3 pF output capacitors xload_p and xload_n (MIM units of 38.5 µm square) over the transistor rows, one above the other, to keep the cell at 55.2 µm by 108.0 µm. The kit's rule capm.10 says that a MIM capacitor must not straddle nwell, diff, tap, poly, li1 or met1. The sign-off decks do not hold that rule, so the cell passed DRC, LVS and its pm_diff row, but the project's MIM clearance check found 618 shapes of those layers under the two units.

The units now stand side by side above the vdd rail, outn's on the left and outp's on the right, clear of every shape of the rows. Each output column of the gutter climbs past the top rail beside the vss column that shields it, and both lift through via stacks to met4 at 108.4 µm. The output enters its top plate from below, and vss runs out to the bottom-plate strip on the outer edge of its unit. The met3 pads of the stacks lie 1.4 µm below the MIM edges, which meets capm.11 in Magic's full rules. The cell is now 82.0 µm by 149.1 µm (12,220 µm²), and the pair of units sets the width.

The extracted wiring of the outputs fell by 4.0 fF and 5.2 fF, to 192.3 fF on outp and 193.0 fF on outn. Of that, 132.9 fF is the plate-to-plate and top-plate terms that Magic adds to every 38.5 µm unit, as read from a lone unit. The differential phase margin is 88.2° at its worst corner (tt).

Seen in ``make capm-check`` (capm_clear: 618 shapes under MIM capacitors in ota) on the first layout.
