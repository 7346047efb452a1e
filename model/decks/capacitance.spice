hosta-charge model parameters: capacitances at the virtual grounds
.include ../../benches/mems_sensor.spice

* rate, bias and range
.param period=2u ibias=10u range=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* array with its estimated wires, every port held by a source
xcaps vgp vgn c2p c2n c2xp c2xn ref 0 cap_array
cwire_vgp vgp 0 20f
cwire_vgn vgn 0 20f
vvgp vgp 0 dc 0.9 ac 0
vvgn vgn 0 dc 0.9 ac 0
vc2p c2p 0 dc 0.9 ac 0
vc2n c2n 0 dc 0.9 ac 0
vref ref 0 dc 0 ac 0

* outer plates of C2X with what else the channel puts on them
* Each is held through an inductor of 1 pH, which the low-range runs raise
* to 1 MH so that the node floats at 1 MHz behind its wire and two open
* switches. An inductor keeps the node at 0.9 V at DC, where a large
* resistor would let the switches' leakage move it.
vc2xp c2xp_src 0 dc 0.9 ac 0
vc2xn c2xn_src 0 dc 0.9 ac 0
lc2xp c2xp_src c2xp 1e-12
lc2xn c2xn_src c2xn 1e-12
cwire_c2xp c2xp 0 5f
cwire_c2xn c2xn 0 5f
vx_vcm x_vcm 0 0.9
vx_out x_out 0 0.9
xhold_xp x_vcm c2xp sw_clk sw_clkb vdd 0 tg_switch
xhold_xn x_vcm c2xn sw_clk sw_clkb vdd 0 tg_switch
xtransfer_xp x_out c2xp sw_clk sw_clkb vdd 0 tg_switch
xtransfer_xn x_out c2xn sw_clk sw_clkb vdd 0 tg_switch

* OTA at its operating point, inputs driven, outputs held for AC
* The inputs follow the opposite outputs at DC only, so they sit at the
* operating point of the channel's transfer phase.
ibias vdd ota_ibias {ibias}
xota ota_inp ota_inn ota_outp ota_outn ota_cmfb ota_vbcm ota_ibias en vdd 0 ota
eota_fbp ota_fbp 0 vol='v(ota_outp)'
eota_fbn ota_fbn 0 vol='v(ota_outn)'
rota_fbp ota_fbp ota_gn 1e9 noisy=0
rota_fbn ota_fbn ota_gp 1e9 noisy=0
vota_inp ota_inp ota_gp dc 0 ac 0
vota_inn ota_inn ota_gn dc 0 ac 0
eota_cm ota_cmfb 0 vol='v(ota_vbcm) + 0.5*(v(ota_outp) + v(ota_outn)) - 0.9'
cota_holdp ota_outp 0 1
cota_holdn ota_outn 0 1
cota_gp ota_gp 0 1
cota_gn ota_gn 0 1

* reset switch held open, island side driven
xswitch sw_a sw_b sw_clk sw_clkb vdd 0 tg_switch
vsw_a sw_a 0 0.9
vsw_b sw_b 0 dc 0.9 ac 0
vsw_clk sw_clk 0 0
vsw_clkb sw_clkb 0 {vdd}

* sensor with its plates and stator parasitics
xsensor mass sensor_p sensor_n dcff 0 mems_sensor
vmass mass 0 dc 0 ac 0
vsensor_p sensor_p 0 dc 0.9 ac 0
vsensor_n sensor_n 0 dc 0.9 ac 0
vdcff dcff 0 0

.options sparse

.control
set wr_singlescale
set wr_vecnames

* C2 plates in antiphase
alter @vc2p[acmag] = 1
alter @vc2n[acmag] = 1
alter @vc2n[acphase] = 180
ac lin 1 1meg 1meg
wrdata cap_feedback.txt i(vvgp) i(vvgn)
alter @vc2p[acmag] = 0
alter @vc2n[acmag] = 0

* C2X plates in antiphase, with the whole of each outer node
alter @vc2xp[acmag] = 1
alter @vc2xn[acmag] = 1
alter @vc2xn[acphase] = 180
ac lin 1 1meg 1meg
wrdata cap_feedback_x.txt i(vvgp) i(vvgn) i(vc2xp)
alter @vc2xp[acmag] = 0
alter @vc2xn[acmag] = 0

* reference drive
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
wrdata cap_reference.txt i(vvgp) i(vvgn)
alter @vref[acmag] = 0

* proof mass
alter @vmass[acmag] = 1
ac lin 1 1meg 1meg
wrdata cap_plate.txt i(vsensor_p) i(vsensor_n)
alter @vmass[acmag] = 0

* every island node in common mode
alter @vvgp[acmag] = 1
alter @vvgn[acmag] = 1
alter @vota_inp[acmag] = 1
alter @vota_inn[acmag] = 1
alter @vsw_b[acmag] = 1
alter @vsensor_p[acmag] = 1
alter @vsensor_n[acmag] = 1
ac lin 1 1meg 1meg
wrdata cap_common.txt i(vvgp) i(vota_inp) i(vsw_b) i(vsensor_p)

* the same nodes in antiphase, P side measured
alter @vvgn[acphase] = 180
alter @vota_inn[acphase] = 180
alter @vsensor_n[acphase] = 180
ac lin 1 1meg 1meg
wrdata cap_differential.txt i(vvgp) i(vota_inp) i(vsw_b) i(vsensor_p)

* both again with the C2X outer nodes floating, as in the low range
alter lc2xp = 1e6
alter lc2xn = 1e6
ac lin 1 1meg 1meg
wrdata cap_differential_float.txt i(vvgp) i(vota_inp) i(vsw_b) i(vsensor_p)
alter @vvgn[acphase] = 0
alter @vota_inn[acphase] = 0
alter @vsensor_n[acphase] = 0
ac lin 1 1meg 1meg
wrdata cap_common_float.txt i(vvgp) i(vota_inp) i(vsw_b) i(vsensor_p)
.endc
.end
