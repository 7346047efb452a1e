tg_switch pair: charge left on the virtual grounds with offset drives
* The drives differ by 5 mV, a little over three times the OTA's input
* offset sigma, as the reset phase stores it on the islands. The channel
* takes it out, so the figure must read zero.
.param vos=5m
.include injection_pair.spice

.tran 1n 2.1u 0 10n

.control
run
let half = v(vdd)[0] / 2
let level = v(vr)[0]

* charge into each island across the second fall of p1e
meas tran tedge when v(p1e)=$&half fall=2
let tbefore = tedge - 20n
let tafter = tedge + 60n
meas tran charge_p integ i(vsense_p) from=$&tbefore to=$&tafter
meas tran charge_n integ i(vsense_n) from=$&tbefore to=$&tafter

let injection_p_fc = 1e15 * charge_p
let injection_n_fc = 1e15 * charge_n
let offset_ff = 1e15 * (charge_p - charge_n) / (2 * level)
echo "injection_p_fc = $&injection_p_fc"
echo "injection_n_fc = $&injection_n_fc"
echo "offset_ff = $&offset_ff"
.endc
.end
