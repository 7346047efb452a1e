Unit sized for the MIM fringe alone read 1.4 % high
===================================================

The first drawn array used the 7.58 µm unit, which gives 125 fF as extracted once Magic's plate-to-plate fringe is added to the model's 119.5 fF. The extracted array then read 760.8 fF for each C2 and 1013.1 fF for each Cref at tt, 1.44 % over the cap_values limit of 1 %. The array's own wiring adds about 9 fF to each C2 and 11 fF to each Cref, on top of the fringe. Most of it comes from the bottom-plate strips that face the lanes of the other input and from the tracks that cross the lanes. The C2 figure also counts the strips of the other C2 group, because the cap_values testbench drives c2p and c2n together. The unit is now 7.53 µm square (118.0 fF in the schematic view), and the extracted groups read 750.5 fF for each C2, 999.5 fF for CrefP and 999.6 fF for CrefN.

Seen in the cap_values testbench at tt, run on the extracted array through a scratch configuration that includes ``signoff/hosta_charge.toml`` and gives cap_array its layout.
