Layout rebuild painted over the previous cell
=============================================

The first sc_cmfb script began with ``load sc_cmfb``. Magic reads build/layout/sc_cmfb.mag when that file exists, so a rebuild after an edit of the script painted the new shapes over the old ones and kept both. The Makefile rule runs the script over the old file whenever the script is newer, and the planted-fault build (``make -B``) does the same. The planted fault moves the gates of the two vbcm refresh pairs from p1 to p2, but the old gate vias stayed in place, and LVS reported p1 shorted to p2 and p1b shorted to p2b instead of the moved gates. The fault was caught, though not for the slip that it plants, and any edit that moves a shape would have kept its old copy as well.

The script now deletes sc_cmfb.mag before it loads the cell. A rebuild over the old file now gives the same cell as a build into an empty folder, and LVS of the planted fault now reports that p1 lacks two NMOS gates and p2 has two more.

Seen in the faults check of ``signoff run signoff/sc_cmfb.toml -j 2``, and confirmed by a scratch rebuild of the patched script over the clean cell.
