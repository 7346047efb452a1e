* cap_array unit values

* Drive the C2 plates of one array, the reference plate of the second and the C2X plates of
* the third. Each pair is driven together, as the earlier bench drove c2p and c2n, so each
* figure also holds the strips and crossings of the other net of its pair.
xarray_a vgp_a vgn_a c2p_a c2n_a c2xp_a c2xn_a ref_a 0 cap_array
xarray_b vgp_b vgn_b c2p_b c2n_b c2xp_b c2xn_b ref_b 0 cap_array
xarray_x vgp_x vgn_x c2p_x c2n_x c2xp_x c2xn_x ref_x 0 cap_array
vc2p c2p_a 0 dc 0 ac 1
vc2n c2n_a 0 dc 0 ac 1
vc2xp_a c2xp_a 0 dc 0
vc2xn_a c2xn_a 0 dc 0
vref_a ref_a 0 dc 0
vref_b ref_b 0 dc 0 ac 1
vc2p_b c2p_b 0 dc 0
vc2n_b c2n_b 0 dc 0
vc2xp_b c2xp_b 0 dc 0
vc2xn_b c2xn_b 0 dc 0
vc2xp c2xp_x 0 dc 0 ac 1
vc2xn c2xn_x 0 dc 0 ac 1
vc2p_x c2p_x 0 dc 0
vc2n_x c2n_x 0 dc 0
vref_x ref_x 0 dc 0

* Hold the virtual grounds at zero through ammeters
vsense_gp_a vgp_a 0 dc 0
vsense_gn_a vgn_a 0 dc 0
vsense_gp_b vgp_b 0 dc 0
vsense_gn_b vgn_b 0 dc 0
vsense_gp_x vgp_x 0 dc 0
vsense_gn_x vgn_x 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense_gp_a) i(vsense_gn_a) i(vsense_gp_b) i(vsense_gn_b) i(vsense_gp_x) i(vsense_gn_x)
ac lin 1 1meg 1meg

* Write the virtual-ground currents
wrdata cap_values.txt i(vsense_gp_a) i(vsense_gn_a) i(vsense_gp_b) i(vsense_gn_b) i(vsense_gp_x) i(vsense_gn_x)
.endc
.end
