hosta-charge model parameters: pedestal of the virtual-ground switches
.param vos=0
.include ../../benches/injection_pair.spice

.tran 1n 2.1u 0 10n
.save v(p1e) i(vsense_p) i(vsense_n)

.control
set wr_singlescale
set wr_vecnames
run
wrdata pedestal_wave.txt v(p1e) i(vsense_p) i(vsense_n)
.endc
.end
