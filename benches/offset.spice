hosta-charge channel: offset at dC = 0
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* rate, bias, range and the stator parasitics
.param period=2u ibias=10u range=0 stator_split=0
.param dc_full={range * 200 + 200}

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}
vclk clk_src 0 pulse({vdd} 0 {period / 2} 1n 1n {period / 2 - 1n} {period})

* two cycles at dC = 0, then one at full scale to refer the offset to dC
vdc dcff 0 pwl(0 0 {2 * period + 100n} 0 {2 * period + 101n} {dc_full})

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture
+ split={stator_split}

.include channel_start.spice
.tran 1n {3 * period + 100n} 0 20n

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
