* phase_generator timing and supply current
.include ../spice/charge_amplifier.spice

* Drive supply, clock, enable and range
.param range=0
vsupply vdd 0 dc {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 999n 2u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 2.1u 0 2.101u {vdd})
ren en_src en 1k
vrange range_src 0 {range * vdd}
rrange range_src range 1k

* Feed the block from its own branch, so that idd is the generator's alone
vsense vdd vdd_phase 0
xphase clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb p2e vdd_phase 0 phase_generator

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
xhold_xp vcm c2xp p1x p1xb vdd 0 tg_switch
xhold_xn vcm c2xn p1x p1xb vdd 0 tg_switch
xtransfer_xp vcm c2xp p2x p2xb vdd 0 tg_switch
xtransfer_xn vcm c2xn p2x p2xb vdd 0 tg_switch
cstp stp 0 4p
cstn stn 0 4p
cc2p c2p 0 0.75p
cc2n c2n 0 0.75p
cc2xp c2xp 0 0.75p
cc2xn c2xn 0 0.75p
xcmfb vcm vcm cmfb vcm vbcm p1 p1b p2 p2b vdd 0 sc_cmfb
ccmfb cmfb 0 0.16p
xdrive_mass p1b mass vr vdd 0 excitation_driver
xdrive_ref p1 ref vr vdd 0 excitation_driver
cmass mass 0 2p
cref ref 0 2p
xload_p2e p2e 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Add the wire loads that the channel puts on each clock line
xlines p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb p2e 0 clock_lines

.ic v(stp)=0.9 v(stn)=0.9 v(c2p)=0.9 v(c2n)=0.9 v(c2xp)=0.9 v(c2xn)=0.9 v(cmfb)=0.7

* Start the generator in its held state
* en is low for the first cycle, which holds p1 and p1e high and p2 low. The
* operating point holds the latch of each pair in that state, because a free
* operating point failed at ff_cold and ngspice then fell back on a transient
* one. A nodeset on the same nodes did not converge there either. The p1x
* latch holds p1x high in the high range and low in the low range.
.ic v(xphase.phase1_pass)={vdd} v(xphase.phase1_c)=0 v(xphase.late1_pass)={vdd} v(xphase.late1_b)=0
.ic v(xphase.late1x_pass)={range * vdd} v(xphase.late1x_b)={(1 - range) * vdd}
.ic v(xphase.drive2_pass)={vdd} v(xphase.drive2)=0 v(xphase.drive2x_pass)={vdd} v(xphase.drive2x)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb p2e range vdd i(vsense)

* Tighten reltol for this run alone, because at 1e-4 a pair's alignment moved by up to 14 ps with
* the step sequence, against a limit of 50 ps. Limit the step to 20 ns as the channel benches do,
* so that the run cost shows the block's own edges.
option reltol=1e-5
tran 0.05n 6.6u 0 20n
rusage trantime

* Write the phases, the range pin, the supply and its current
wrdata phase.txt v(p1) v(p1b) v(p1x) v(p1xb) v(p1e) v(p1eb) v(p2) v(p2b) v(p2x) v(p2xb) v(p2e) v(range) v(vdd)
+ i(vsense)
.endc
.end
