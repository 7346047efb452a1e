hosta-charge channel: settling after full-scale steps
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* rate, bias and range
.param period=2u ibias=10u range=0
.param dc_full={range * 200 + 200}

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}

* Normal cycles, each step followed by one cycle whose p1 and p2 are both held
* for five times their normal length. The stretched cycle gives the settled
* reference at the new dC, so an incomplete reset shows up as well as an
* incomplete transfer.
.param hold={period * 2.5}
.param stretch1={period * 4 + 2 * hold}
.param stretch2={stretch1 + period + 2 * hold}
.param run_end={stretch2 + period + 2 * hold}
vclk clk_src 0 pwl(0 {vdd}
+ {period / 2} {vdd} {period / 2 + 1n} 0
+ {period} 0 {period + 1n} {vdd}
+ {1 * period + period / 2} {vdd} {1 * period + period / 2 + 1n} 0
+ {2 * period} 0 {2 * period + 1n} {vdd}
+ {2 * period + period / 2} {vdd} {2 * period + period / 2 + 1n} 0
+ {3 * period} 0 {3 * period + 1n} {vdd}
+ {3 * period + period / 2} {vdd} {3 * period + period / 2 + 1n} 0
+ {4 * period} 0 {4 * period + 1n} {vdd}
+ {4 * period + hold} {vdd} {4 * period + hold + 1n} 0
+ {stretch1} 0 {stretch1 + 1n} {vdd}
+ {stretch1 + period / 2} {vdd} {stretch1 + period / 2 + 1n} 0
+ {stretch1 + period} 0 {stretch1 + period + 1n} {vdd}
+ {stretch1 + period + hold} {vdd} {stretch1 + period + hold + 1n} 0
+ {stretch2} 0 {stretch2 + 1n} {vdd}
+ {stretch2 + period / 2} {vdd} {stretch2 + period / 2 + 1n} 0
+ {stretch2 + period} 0 {stretch2 + period + 1n} {vdd}
+ {stretch2 + period + hold} {vdd} {stretch2 + period + hold + 1n} 0
+ {run_end} 0 {run_end + 1n} {vdd})

* steps of dC 100 ns into a p1: 0 to plus full scale, back to 0, then to minus full scale
vdc dcff 0 pwl(0 0 {3 * period + 100n} 0 {3 * period + 101n} {dc_full} {stretch1 + 100n} {dc_full}
+ {stretch1 + 101n} 0 {stretch2 + 100n} 0 {stretch2 + 101n} {-dc_full})

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n {run_end + 100n} 0 20n

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(vdd) v(dcff)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata settle_wave.txt v(sample) v(outp) v(outn) v(vdd) v(dcff)
.endc
.end
