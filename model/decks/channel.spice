hosta-charge model reference: the channel at full scale
.include ../../spice/charge_amplifier.spice
.include ../../benches/mems_sensor.spice
.include ../../benches/fixture.spice

* rate, bias and range
.param period=2u ibias=10u range=0
.param dc_full={range * 200 + 200}

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}

* clock high for p1 first
vclk clk_src 0 pulse({vdd} 0 {period / 2} 1n 1n {period / 2 - 1n} {period})

* dC at full scale for three cycles, then at minus full scale from 100 ns into the fourth p1
vdc dcff 0 pwl(0 {dc_full} {3 * period + 100n} {dc_full} {3 * period + 101n} {-dc_full})

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include ../../benches/channel_start.spice
.tran 1n {6 * period + 100n} 0 20n
.save v(outp) v(outn) v(sample)

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel_wave.txt v(outp) v(outn) v(sample)
.endc
.end
