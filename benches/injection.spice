tg_switch pair: charge left on the virtual grounds as p1e falls
.param vos=0
.include injection_pair.spice

.tran 1n 2.1u 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(p1e) v(vdd) v(vr) i(vsense_p) i(vsense_n)
run

* write the reset clock and the island currents
wrdata injection.txt v(p1e) v(vdd) v(vr) i(vsense_p) i(vsense_n)
.endc
.end
