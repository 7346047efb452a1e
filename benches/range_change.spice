hosta-charge channel: samples lost at a change of range
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* rate and bias
.param period=2u ibias=10u

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {period / 2} 1n 1n {period / 2 - 1n} {period})

* dC at the low range's full scale, half the high range's, throughout
vdc dcff 0 200

* Raise range in the middle of the third p2 and drop it in the middle of the
* sixth, so that each change lands inside a transfer and cuts its p2x short.
vrange range_src 0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 1n} {vdd}
+ {5.75 * period} {vdd} {5.75 * period + 1n} 0)

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n {9 * period + 100n} 0 20n

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(vdd) v(dcff) v(xbench.range)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata range_change_wave.txt v(sample) v(outp) v(outn) v(vdd) v(dcff) v(xbench.range)
.endc
.end
