hosta-charge cap_array: offset at dC = 0

* Hold the virtual grounds at vcm through ammeters
vholdp holdp 0 0.9
vholdn holdn 0 0.9
vsensep vgp holdp 0
vsensen vgn holdn 0

* Drop the reference from vr to 0 when p1 falls
* Every drive comes through 500 ohm, the budget of a bootstrapped switch.
vref ref_src 0 pwl(0 {vr} 100n {vr} 105n 0)
rref ref_src ref 500

* Move the C2 and C2X outer plates in p2
* In p2 the inputs take the common-mode step (about 31 mV at the MIM corners)
* while the CMFB holds the outputs at vcm. The inputs are held here, so the
* outer plates take the opposite step, which moves the same charge. C2X takes
* the step of C2, as it does in the high range, where it joins C2 in p2.
vc2p c2p_src 0 pwl(0 0.9 120n 0.9 125n 0.869)
vc2n c2n_src 0 pwl(0 0.9 120n 0.9 125n 0.869)
vc2xp c2xp_src 0 pwl(0 0.9 120n 0.9 125n 0.869)
vc2xn c2xn_src 0 pwl(0 0.9 120n 0.9 125n 0.869)
rc2p c2p_src c2p 500
rc2n c2n_src c2n 500
rc2xp c2xp_src c2xp 500
rc2xn c2xn_src c2xn 500

xdut vgp vgn c2p c2n c2xp c2xn ref 0 cap_array

* Integrate the difference of the two input charges on 1 pF
fchargep 0 qdiff vsensep 1
fchargen qdiff 0 vsensen 1
cqdiff qdiff 0 1p
rqdiff qdiff 0 1e12

.tran 0.2n 300n

.control
set wr_singlescale
set wr_vecnames
save v(qdiff) v(ref_src)
run

* Write the integrated charge and the reference drive
wrdata array.txt v(qdiff) v(ref_src)
.endc
.end
