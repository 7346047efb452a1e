hosta-charge channel: INL over an 11-point dC sweep
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* rate, bias and range
.param period=2u ibias=10u range=0
.param dc_full={range * 200 + 200}

* sweep order, 1 from minus to plus full scale and -1 the other way
.param direction=1

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}
vclk clk_src 0 pulse({vdd} 0 {period / 2} 1n 1n {period / 2 - 1n} {period})

* dC across full scale in tenths of the span, each step 100 ns into
* a p1. The first point is held four cycles while the channel leaves its start
* values, every later point one cycle. Each cycle starts from a full reset, so
* a point's first sample already carries its static error. Two cycles a point
* moved the INL by at most 0.002 % FS at every corner and range.
vdc dcff 0 pwl(0 {-direction * dc_full}
+ {4 * period + 100n} {-direction * dc_full} {4 * period + 101n} {direction * dc_full * -4 / 5}
+ {5 * period + 100n} {direction * dc_full * -4 / 5} {5 * period + 101n} {direction * dc_full * -3 / 5}
+ {6 * period + 100n} {direction * dc_full * -3 / 5} {6 * period + 101n} {direction * dc_full * -2 / 5}
+ {7 * period + 100n} {direction * dc_full * -2 / 5} {7 * period + 101n} {direction * dc_full * -1 / 5}
+ {8 * period + 100n} {direction * dc_full * -1 / 5} {8 * period + 101n} 0
+ {9 * period + 100n} 0 {9 * period + 101n} {direction * dc_full * 1 / 5}
+ {10 * period + 100n} {direction * dc_full * 1 / 5} {10 * period + 101n} {direction * dc_full * 2 / 5}
+ {11 * period + 100n} {direction * dc_full * 2 / 5} {11 * period + 101n} {direction * dc_full * 3 / 5}
+ {12 * period + 100n} {direction * dc_full * 3 / 5} {12 * period + 101n} {direction * dc_full * 4 / 5}
+ {13 * period + 100n} {direction * dc_full * 4 / 5} {13 * period + 101n} {direction * dc_full})

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n {14 * period + 100n} 0 20n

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
