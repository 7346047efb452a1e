* phase_generator timing and supply current

* Drive supply, clock and enable
vsupply vdd 0 dc {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 999n 2u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 2.1u 0 2.101u {vdd})
ren en_src en 1k

* Feed the block from its own branch, so that idd is the generator's alone
vsense vdd vdd_phase 0
xphase clk en p1 p1b p1e p1eb p2 p2b p2e vdd_phase 0 phase_generator

* Load the outputs with the blocks that they drive in the channel
* The switches and the CMFB sit at their operating levels, with the switched
* plates on the capacitance that they see in the channel.
vvcm vcm 0 0.9
vvbcm vbcm 0 0.7
vvr vr 0 {vr}
xreset_p vcm stp p1e p1eb vdd 0 tg_switch
xreset_n vcm stn p1e p1eb vdd 0 tg_switch
xhold_p vcm c2p p1 p1b vdd 0 tg_switch
xhold_n vcm c2n p1 p1b vdd 0 tg_switch
xtransfer_p vcm c2p p2 p2b vdd 0 tg_switch
xtransfer_n vcm c2n p2 p2b vdd 0 tg_switch
cstp stp 0 4p
cstn stn 0 4p
cc2p c2p 0 0.75p
cc2n c2n 0 0.75p
xcmfb vcm vcm cmfb vcm vbcm p1 p1b p2 p2b vdd 0 sc_cmfb
ccmfb cmfb 0 0.16p
xdrive_mass p1b mass vr vdd 0 excitation_driver
xdrive_ref p1 ref vr vdd 0 excitation_driver
cmass mass 0 2p
cref ref 0 2p
xload_p2e p2e 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ic v(stp)=0.9 v(stn)=0.9 v(c2p)=0.9 v(c2n)=0.9 v(cmfb)=0.7

.control
set num_threads=1
save p1 p1b p1e p1eb p2 p2b p2e vdd i(vsense)

* Limit the step to 20 ns as the channel benches do, so that the run cost shows the block's own edges
tran 0.05n 6.6u 0 20n
let rows = length(time)
rusage trantime

* Take thresholds from the simulated supply
let vmid = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* Check the hold while en is low
meas tran hold_p1 min v(p1) from=0.2u to=1.95u
meas tran hold_p1e min v(p1e) from=0.2u to=1.95u
meas tran hold_p2 max v(p2) from=0.2u to=1.95u
meas tran hold_p2e max v(p2e) from=0.2u to=1.95u
let hold = (hold_p1 gt vhigh) and (hold_p1e gt vhigh) and (hold_p2 lt vlow) and (hold_p2e lt vlow)

* Find the crossings of the first cycle after en rises
meas tran t_p1e_fall when v(p1e)=$vmid fall=1 td=2.5u
meas tran t_p1_fall when v(p1)=$vmid fall=1 td=2.5u
meas tran t_p2_rise when v(p2)=$vmid rise=1 td=2.5u
meas tran t_p2e_rise when v(p2e)=$vmid rise=1 td=2.5u
meas tran t_p2e_fall when v(p2e)=$vmid fall=1 td=2.5u
meas tran t_p2_fall when v(p2)=$vmid fall=1 td=2.5u
meas tran t_p1e_rise when v(p1e)=$vmid rise=1 td=2.5u
meas tran t_p1_rise when v(p1)=$vmid rise=1 td=2.5u
meas tran t_p1b_rise when v(p1b)=$vmid rise=1 td=2.5u
meas tran t_p1b_fall when v(p1b)=$vmid fall=1 td=2.5u
meas tran t_p1eb_rise when v(p1eb)=$vmid rise=1 td=2.5u
meas tran t_p1eb_fall when v(p1eb)=$vmid fall=1 td=2.5u
meas tran t_p2b_fall when v(p2b)=$vmid fall=1 td=2.5u
meas tran t_p2b_rise when v(p2b)=$vmid rise=1 td=2.5u

* Derive the phase relations
let gap12 = 1e9*(t_p2_rise - t_p1_fall)
let gap21 = 1e9*(t_p1e_rise - t_p2_fall)
let p1e_lead = 1e9*(t_p1_fall - t_p1e_fall)
let p1_lag = 1e9*(t_p1_rise - t_p1e_rise)
let strobe_lead = 1e9*(t_p2_fall - t_p2e_fall)
let strobe_start = 1e9*(t_p2e_rise - t_p2_rise)

* Compare each complement with its true output
let skew = vector(6)
let skew[0] = abs(t_p1b_rise - t_p1_fall)
let skew[1] = abs(t_p1b_fall - t_p1_rise)
let skew[2] = abs(t_p1eb_rise - t_p1e_fall)
let skew[3] = abs(t_p1eb_fall - t_p1e_rise)
let skew[4] = abs(t_p2b_fall - t_p2_rise)
let skew[5] = abs(t_p2b_rise - t_p2_fall)
let skew_max = 1e9*vecmax(skew)

* Measure every edge from 10 % to 90 %
let edge = vector(14)
let k = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e
  meas tran t_rise trig v($node) val=$vlow rise=1 td=2.5u targ v($node) val=$vhigh rise=1 td=2.5u
  meas tran t_fall trig v($node) val=$vhigh fall=1 td=2.5u targ v($node) val=$vlow fall=1 td=2.5u
  let edge[k] = t_rise
  let edge[k+1] = t_fall
  let k = k + 2
end
let edge_max = 1e9*vecmax(edge)

* Find the largest excursion of any output beyond the rails over two whole cycles
let window = (time gt 2.5u) * (time lt 6.5u)
let beyond = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e
  let over = vecmax(window*(v($node) - v(vdd)))
  let under = vecmax(window*(-v($node)))
  let beyond = max(beyond, max(over, under))
end
let overshoot_mv = 1e3*beyond

* Average the supply current over two whole cycles
meas tran idd avg i(vsense) from=2.5u to=6.5u
let idd_ua = 1e6*idd

* Report
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "p1e_lead_ns = $&p1e_lead"
echo "p1_lag_ns = $&p1_lag"
echo "strobe_lead_ns = $&strobe_lead"
echo "strobe_start_ns = $&strobe_start"
echo "skew_max_ns = $&skew_max"
echo "edge_max_ns = $&edge_max"
echo "overshoot_mv = $&overshoot_mv"
echo "idd_ua = $&idd_ua"
echo "hold_ok = $&hold"
echo "rows = $&rows"
.endc
.end
