hosta-charge channel: start-up from power-up
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* rate, bias and range
.param period=2u ibias=10u range=0

* Supply and references ramp from 0 over 10 us. The clock, enable and range
* follow the supply so that no input is driven above vdd while it rises.
vsupply vdd 0 pwl(0 0 10u {vdd})
vramp ramp 0 pwl(0 0 10u 1)
bvr vr_src 0 v = {vr} * v(ramp)
bvcm vcm_src 0 v = 0.9 * v(ramp)
ben en_src 0 v = v(vdd)
brange range_src 0 v = {range} * v(vdd)
vclkunit clkunit 0 pulse(1 0 {period / 2} 1n 1n {period / 2 - 1n} {period})
bclk clk_src 0 v = v(vdd) * v(clkunit)

* full-scale dC throughout
vdc dcff 0 200

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

* every node starts at 0 V
.tran 1n {28 * period + 100n} 0 20n uic

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(vdd) v(xbench.vcm)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata startup_wave.txt v(sample) v(outp) v(outn) v(vdd) v(xbench.vcm)
.endc
.end
