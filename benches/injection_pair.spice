* Virtual-ground switch pair with its surroundings

* The phase generator is the channel's own, so p1e and p1eb have the edges
* and the skew that the reset switches see. {vos} is a static offset between
* the two drives, which a deck sets.
.include ../spice/phase_generator.spice
.include ../spice/charge_amplifier.spice

* supplies and clock
* The clock rises at 0.5 us and 1.5 us, so the switches close twice. The
* first closing charges the bootstraps, and the second fall of p1e is the one
* measured.
vsupply vdd 0 {vdd}
vreference vr 0 {vr}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
ven en_src 0 {vdd}
rclk clk_src clk 50
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k
xphase clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vdd 0 phase_generator
xclock_lines p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample 0 clock_lines

* OTA outputs
* An OTA output is 11.4 Meg in parallel with 52 fF: the magnitude of its
* differential output impedance at 1 kHz and its roll-off at 100 MHz, from
* an .ac run of the ota schematic at tt with both inputs and both outputs
* held at 0.9 V and cmfb tied to vbcm (10.5 Meg at -40 C, 11.3 Meg at
* 105 C). Each output also carries the converter input, the CMFB sense
* capacitor and its wire.
* Each closing draws the bootstrap's charge from a, which 11.4 Meg does not
* return within the run, so a and the island stand 13 mV low at the measured
* edge (tt). In the channel the OTA's loop returns it during the reset phase.
vdrive_p drive_p 0 {0.9 + vos / 2}
vdrive_n drive_n 0 {0.9 - vos / 2}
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
* Each island holds what an OTA input carries when p1e falls in the low range:
* C2 of 750 fF, the sensor plate, Cref and the stator parasitic of 1 pF each,
* 250 fF for the OTA input and its wire, and C2X in series with its outer
* plate, 4.08 pF in all. hold_x has released that plate before p1e falls, so
* C2X counts only in series with the plate's own 85 fF (the noise bench's
* probe of the extracted array and switches at tt), 76 fF. The OTA input is
* 233 fF at 1 MHz in an .ac run of the ota schematic at tt with its outputs
* held. vsense carries every charge that the switch moves into it.
vsense_p b_p island_p 0
xisland_p1 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_p2 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01
xisland_p3 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p4 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p5 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_p6 island_p 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
vsense_n b_n island_n 0
xisland_n1 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xisland_n2 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01
xisland_n3 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n4 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n5 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xisland_n6 island_n 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* The switches are off at the operating point, which leaves the islands
* floating, so they start at their drives.
.ic v(island_p)={0.9 + vos / 2} v(island_n)={0.9 - vos / 2}
