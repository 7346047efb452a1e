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
ac lin 1 1meg 1meg

* Convert the virtual-ground currents to capacitance
let scale_ff = 1e15/(2*pi*1e6)
let c2p = abs(imag(i(vsense_gp_a)))*scale_ff
let c2n = abs(imag(i(vsense_gn_a)))*scale_ff
let crefp = abs(imag(i(vsense_gp_b)))*scale_ff
let crefn = abs(imag(i(vsense_gn_b)))*scale_ff

* Compare with 750 fF and 1 pF
let err_max = 100*abs(c2p/750 - 1)
let err = 100*abs(c2n/750 - 1)
if err > err_max
  let err_max = err
end
let err = 100*abs(crefp/1000 - 1)
if err > err_max
  let err_max = err
end
let err = 100*abs(crefn/1000 - 1)
if err > err_max
  let err_max = err
end

* Report
echo "c2p_ff = $&c2p"
echo "c2n_ff = $&c2n"
echo "crefp_ff = $&crefp"
echo "crefn_ff = $&crefn"
echo "err_max_pct = $&err_max"
.endc
.end
