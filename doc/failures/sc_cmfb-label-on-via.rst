Net label landed on a via
=========================

The first sc_cmfb script put each track's label at the outermost point that the track must reach, which is where its last via sits. On the csn_out track that point is the via2 of the Cs N top-plate drop, and Magic moved the label from metal2 to via2, so the net was labelled on a via instead of on metal. Every label now sits 0.2 µm beyond the last via, on the bare end of its met2 track, and the build log reports no moved label.

Seen in build/layout/sc_cmfb.log of the first ``make build/layout/sc_cmfb.mag``.
