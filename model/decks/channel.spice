hosta-charge model reference: the channel at full scale
.include ../../spice/charge_amplifier.spice
.include ../../benches/mems_sensor.spice
.include ../../benches/fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}

* clock high for p1 first, 500 kHz
vclk clk_src 0 pulse({vdd} 0 1u 1n 1n 999n 2u)

* dC of +200 fF for four cycles, then -200 fF from 100 ns into the fifth p1
vdc dcff 0 pwl(0 200 8.1u 200 8.101u -200)

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include ../../benches/channel_start.spice
.tran 1n 16.1u 0 20n
.save v(outp) v(outn) v(sample)

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel_wave.txt v(outp) v(outn) v(sample)
.endc
.end
