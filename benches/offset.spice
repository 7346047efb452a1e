hosta-charge channel: offset at dC = 0
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 1u 1n 1n 999n 2u)

* three cycles at dC = 0, then two at +200 fF to refer the offset to dC
vdc dcff 0 pwl(0 0 6.1u 0 6.101u 200)

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n 10.1u 0 20n

.control
run
let vod = v(outp) - v(outn)
let half = v(vdd)[0] / 2
meas tran tzero when v(sample)=$&half fall=3
meas tran tfull when v(sample)=$&half fall=5
meas tran vzero find vod at=$&tzero
meas tran vfull find vod at=$&tfull
echo "dc_ff vod_v" > offset_samples.txt
echo "0 $&vzero" >> offset_samples.txt
echo "200 $&vfull" >> offset_samples.txt
.endc
.end
