Bottom-plate tracks too close to the MIM plates
===============================================

The first array had 2.6 µm row gaps, with each bottom-plate track 0.45 µm from the nearest bottom plate, so 0.65 µm from the MIM edge. The kit's KLayout deck passed it, because its capm.2b_a rule exempts met3 that touches a bottom plate, but Magic's full rules reported 336 capm.11 errors (MiM cap spacing to unrelated metal3 < 1.34 µm). Magic's rule looks at geometry only, so it flags a track even where a bridge joins it to the plate beside it, everywhere except under the bridge. The row gap is now 3.98 µm, and every track edge is 1.34 µm from the MIM edges of both rows. The wider gap moved the extracted groups by less than 0.1 %.

Seen in the drc check of ``signoff run signoff/cap_array.toml -j 2`` (Magic).
