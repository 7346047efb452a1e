hosta-charge channel: settling after full-scale steps
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}

* Normal 2 us cycles, each step followed by one cycle whose p1 and p2 are
* both held for 20 us. The stretched cycle gives the settled reference at the
* new dC, so an incomplete reset shows up as well as an incomplete transfer.
vclk clk_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0
+ 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 28u
+ {vdd} 28.001u 0 48u 0 48.001u {vdd} 49u {vdd} 49.001u 0 50u 0 50.001u {vdd} 70u {vdd}
+ 70.001u 0 90u 0 90.001u {vdd} 91u {vdd} 91.001u 0 92u 0 92.001u {vdd} 112u {vdd} 112.001u
+ 0 132u 0 132.001u {vdd})

* steps of dC 100 ns into a p1: 0 to +200 fF, back to 0, then to -200 fF
vdc dcff 0 pwl(0 0 6.1u 0 6.101u 200 48.1u 200 48.101u 0 90.1u 0 90.101u -200)

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n 132.1u 0 20n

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
