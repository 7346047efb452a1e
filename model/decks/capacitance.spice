hosta-charge model parameters: capacitances at the virtual grounds
.include ../../benches/mems_sensor.spice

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
vc2xp c2xp 0 dc 0.9 ac 0
vc2xn c2xn 0 dc 0.9 ac 0
vref ref 0 dc 0 ac 0

* OTA at its operating point, inputs driven, outputs held for AC
* The inputs follow the opposite outputs at DC only, so they sit at the
* operating point of the channel's transfer phase.
ibias vdd ota_ibias 10u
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
.endc
.end
