hosta-charge model parameters: pedestal of the virtual-ground switches
.include ../../spice/charge_amplifier.spice

* rate, bias and range
.param period=2u ibias=10u range=0

* supplies and clock
* The clock rises at 0.5 us and 1.5 us, so the switches close twice. The
* first closing charges the bootstraps, and the second fall of p1e is the one
* measured.
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}
rclk clk_src clk 50
ren en_src en 1k
rrange range_src range 1k
xphase clk en range p1 p1b p1e p1eb p2 p2b p2x p2xb sample vdd 0 phase_generator
xclock_lines p1 p1b p1e p1eb p2 p2b p2x p2xb sample 0 clock_lines

* OTA outputs
* An OTA output is 11.4 Meg in parallel with 52 fF, from an .ac run of the
* ota schematic at tt with both inputs and both outputs held at 0.9 V. Each
* output also carries the converter input, the CMFB sense capacitor and its
* wire.
vdrive_p drive_p 0 0.9
vdrive_n drive_n 0 0.9
rout_p drive_p a_p 11.4meg
rout_n drive_n a_n 11.4meg
cout_p a_p 0 52f
cout_n a_n 0 52f
xconverter_p a_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xconverter_n a_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsense_p a_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsense_n a_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cwire_a_p a_p 0 20f
cwire_a_n a_n 0 20f

* switches
xreset_p a_p b_p p1e p1eb vdd 0 tg_switch
xreset_n a_n b_n p1e p1eb vdd 0 tg_switch

* input nodes
* Each island holds what an OTA input carries in p1 of either range, since
* C2X is reset to vcm with C2: C2 and C2X of 750 fF each, the sensor plate,
* Cref and the stator parasitic of 1 pF each, and 250 fF for the OTA input
* and its wire, 4.75 pF in all. vsense carries every charge that the switch
* moves into it.
vsense_p b_p island_p 0
xisland_p1 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_p2 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_p3 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p4 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p5 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p6 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
vsense_n b_n island_n 0
xisland_n1 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_n2 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_n3 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n4 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n5 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n6 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* The switches are off at the operating point, which leaves the islands
* floating, so they start at their drives.
.ic v(island_p)=0.9 v(island_n)=0.9

.tran 1n 2.1u 0 10n
.save v(p1e) i(vsense_p) i(vsense_n)

.control
set wr_singlescale
set wr_vecnames
run
wrdata pedestal_wave.txt v(p1e) i(vsense_p) i(vsense_n)
.endc
.end
