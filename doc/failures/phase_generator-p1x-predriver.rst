p1x pair skewed with equal predrivers
=====================================

The p1x pair copies the p1 pair's split, so p1x comes from the pass half and p1xb from the inverter half. With the predrivers of the p1 pair (0.5/1.2 µm on both halves), p1x fell late at every corner: p1xb rose 44.9 ps before p1x fell at ss_hot and 40.2 ps at ff_cold, so ``pair_skew_ps`` read 44.9 ps.

The predriver of the p2xb pass half (0.6/1.45 µm) moved the p1x edges 19 ps to 49 ps earlier and overshot: p1xb now fell 41.3 ps after p1x rose at ff_cold. At 0.54/1.3 µm, 8 % over the inverter half, the pair stays within 29.1 ps at every corner and no longer sets the row.

Seen in ``signoff sim signoff/hosta_charge.toml phase`` with range high at every corner on the drawn generator.
