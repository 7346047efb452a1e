* MIM capacitor array
.subckt cap_array vgp vgn c2p c2n c2xp c2xn ref vss

* Place the units
* The 4 x 10 core sits in rows 1 to 4 and columns 1 to 10, inside a ring of dummies. Every
* group is point symmetric about the array centre, so all six share one centroid. The vgp and
* vgn units alternate like a checkerboard, and CrefP and CrefN, whose mismatch sets the channel
* offset, sit side by side in every row. C2P and C2N fill the outer rows and C2XP and C2XN the
* inner two, so that each c2x net reaches all its units from one track in the middle row gap.
* Mirrored about the vertical axis, the map sends every vgp unit onto a vgn unit (A onto B,
* E onto F, C onto D), so the two top-plate nets can be drawn as mirror images.
*   A = C2P (vgp to c2p), B = C2N (vgn to c2n), E = C2XP (vgp to c2xp), F = C2XN (vgn to c2xn),
*   C = CrefP (vgp to ref), D = CrefN (vgn to ref), X = dummy
*
*   row 0  X X X X X X X X X X X X
*   row 1  X C D A B A B A B C D X
*   row 2  X D C F E F E F E D C X
*   row 3  X C D E F E F E F C D X
*   row 4  X D C B A B A B A D C X
*   row 5  X X X X X X X X X X X X

* Top plates (c0) face the virtual grounds. A unit 7.53 um square is 118.0 fF in this view
* at tt. Magic adds a plate-to-plate fringe to every unit, and the drawn array adds its own
* wiring, so C2 and C2X read 750 fF and Cref 1 pF as extracted.

* C2P
xr1c3 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P
xr1c5 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P
xr1c7 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P
xr4c4 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P
xr4c6 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P
xr4c8 vgp c2p sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2P

* C2N
xr1c4 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N
xr1c6 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N
xr1c8 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N
xr4c3 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N
xr4c5 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N
xr4c7 vgn c2n sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2N

* C2XP
xr2c4 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP
xr2c6 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP
xr2c8 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP
xr3c3 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP
xr3c5 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP
xr3c7 vgp c2xp sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XP

* C2XN
xr2c3 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN
xr2c5 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN
xr2c7 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN
xr3c4 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN
xr3c6 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN
xr3c8 vgn c2xn sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one sixth of the 750 fF C2XN

* CrefP
xr1c1 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr1c9 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr2c2 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr2c10 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr3c1 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr3c9 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr4c2 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP
xr4c10 vgp ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefP

* CrefN
xr1c2 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr1c10 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr2c1 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr2c9 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr3c2 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr3c10 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr4c1 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN
xr4c9 vgn ref sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ one eighth of the 1 pF CrefN

* Tie the dummy ring to vss
xr0c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c1 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c2 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c3 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c4 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c5 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c6 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c7 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c8 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c9 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c10 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr0c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr1c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr1c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr2c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr2c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr3c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr3c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr4c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr4c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c0 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c1 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c2 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c3 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c4 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c5 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c6 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c7 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c8 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c9 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c10 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match
xr5c11 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53 $ same unit as the core, edge match

.ends cap_array
