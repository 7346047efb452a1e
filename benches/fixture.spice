* Channel testbench surroundings

* Blocks that the configuration does not list come from their schematics.
.include ../spice/ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/tg_switch.spice
.include ../spice/cap_array.spice
.include ../spice/excitation_driver.spice
.include ../spice/phase_generator.spice

* The clock, enable, range, vr and vcm come in through their source impedances,
* the outputs drive the converter's 1 pF inputs and its strobe input, and ibias
* is drawn from vdd so that the supply current includes it. The deck sets ibias.
* split moves stator parasitic from stn to stp.
.subckt bench_fixture clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn
+ vdd vss split=0

* source impedances
rclk clk_src clk 50
ren en_src en 1k
rrange range_src range 1k
rvr vr_src vr 50
rvcm vcm_src vcm 50

* bias current into the pin
ibias vdd ibias {ibias}

* channel and sensor
xdut stp stn mass outp outn sample clk en range ibias vcm vr vdd vss charge_amplifier
xsensor mass stp stn dcff vss mems_sensor split={split}

* converter inputs: 1 pF on each output, 50 fF on the strobe
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloads sample vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends bench_fixture
