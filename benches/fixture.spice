* Channel testbench surroundings

* The clock, enable, vr and vcm come in through their source impedances, the
* outputs drive the converter's 1 pF inputs and its strobe input, and ibias is
* drawn from vdd so that the supply current includes it.
.subckt bench_fixture clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd vss

* source impedances
rclk clk_src clk 50
ren en_src en 1k
rvr vr_src vr 50
rvcm vcm_src vcm 50

* bias current into the pin
ibias vdd ibias 10u

* channel and sensor
xdut stp stn mass outp outn sample clk en ibias vcm vr vdd vss charge_amplifier
xsensor mass stp stn dcff vss mems_sensor

* converter inputs: 1 pF on each output, 50 fF on the strobe
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloads sample vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends bench_fixture
