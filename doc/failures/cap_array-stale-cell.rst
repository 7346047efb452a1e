Layout script drew over the previous array
==========================================

Magic's ``load cap_array`` reads the ``cap_array.mag`` that the previous run left in ``build/layout``, so the first script placed its new units on top of the old ones. After the unit was resized from 7.58 µm to 7.52 µm, the two sets of units overlapped at slightly different pitches, the new instance names collided with the old ones (Magic reported ``Couldn't find a cell use named "xr5c8"``), and the extraction merged every net into one: the match reported vgp shorted to vgn, c2n, ref and vss. The script now selects and deletes everything in the cell right after ``load``, so each run starts from an empty cell whatever ``build/layout`` holds.

Seen in ``signoff extract signoff/cap_array.toml cap_array`` after the second ``make build/layout/cap_array.mag``.
