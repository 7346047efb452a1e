tg_switch pair: charge left on the virtual grounds with offset drives
* The drives differ by 5 mV, a little over three times the OTA's input
* offset sigma, as the reset phase stores it on the islands. The channel
* takes it out, so the figure must read zero.
.param vos=5m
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
