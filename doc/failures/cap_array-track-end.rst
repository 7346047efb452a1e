c2xn track ended short of an underpass
======================================

The first 4 × 10 array ended the c2xn track 1 µm left of the middle of column 3, where the direct bridges land. The C2XN unit in row 2, column 3 is flipped, so its underpass via sits 0.55 µm outside the left edge of its plate, left of that end, and its met2 reached no track. Its bottom plate floated, and the match reported 7 capacitor types in the layout against 6 in the schematic, one more top plate on vgn and an unmatched net holding one bottom plate. Each c2x track now ends 0.76 µm past the outer plate edge of its last column (c2xn left of column 3, c2xp right of column 8), so it covers the underpass vias on either side of that column and the two tracks stay mirror images.

Seen in ``signoff extract signoff/cap_array.toml cap_array`` after the first ``make build/layout/cap_array.mag``.
