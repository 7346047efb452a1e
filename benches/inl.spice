hosta-charge channel: INL over an 11-point dC sweep
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 1u 1n 1n 999n 2u)

* dC from -200 fF to +200 fF in 40 fF steps, each step 100 ns into a p1.
* The first point is held four cycles while the channel leaves its start
* values, every later point two cycles.
vdc dcff 0 pwl(0 -200 8.1u -200 8.101u -160 12.1u -160 12.101u -120 16.1u -120 16.101u -80
+ 20.1u -80 20.101u -40 24.1u -40 24.101u 0 28.1u 0 28.101u 40 32.1u 40 32.101u 80 36.1u 80
+ 36.101u 120 40.1u 120 40.101u 160 44.1u 160 44.101u 200)

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n 48.1u 0 20n

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(vdd) v(dcff)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata inl_wave.txt v(sample) v(outp) v(outn) v(vdd) v(dcff)
.endc
.end
