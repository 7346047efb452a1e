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

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(vdd) v(dcff)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata offset_wave.txt v(sample) v(outp) v(outn) v(vdd) v(dcff)
.endc
.end
