tg_switch pair: charge left on the virtual grounds as p1e falls
.param vos=0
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
