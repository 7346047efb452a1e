* cap_array unit values

* Drive the C2 plates of one array and the reference plate of the other
xarray_a vgp_a vgn_a c2p_a c2n_a ref_a 0 cap_array
xarray_b vgp_b vgn_b c2p_b c2n_b ref_b 0 cap_array
vc2p c2p_a 0 dc 0 ac 1
vc2n c2n_a 0 dc 0 ac 1
vref_a ref_a 0 dc 0
vref_b ref_b 0 dc 0 ac 1
vc2p_b c2p_b 0 dc 0
vc2n_b c2n_b 0 dc 0

* Hold the virtual grounds at zero through ammeters
vsense_gp_a vgp_a 0 dc 0
vsense_gn_a vgn_a 0 dc 0
vsense_gp_b vgp_b 0 dc 0
vsense_gn_b vgn_b 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense_gp_a) i(vsense_gn_a) i(vsense_gp_b) i(vsense_gn_b)
ac lin 1 1meg 1meg

* Write the virtual-ground currents
wrdata cap_values.txt i(vsense_gp_a) i(vsense_gn_a) i(vsense_gp_b) i(vsense_gn_b)
.endc
.end
