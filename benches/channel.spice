hosta-charge channel: sensitivity, power and excitation edges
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

* clock high for p1 first
vclk clk_src 0 pulse({vdd} 0 {period / 2} 1n 1n {period / 2 - 1n} {period})

* dC at full scale for three cycles, then at minus full scale from 100 ns into the fourth p1
vdc dcff 0 pwl(0 {dc_full} {3 * period + 100n} {dc_full} {3 * period + 101n} {-dc_full})

xbench clk_src en_src range_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n {6 * period + 100n} 0 20n
.csparam oxide_from={5 * period - 100n}

* nodes that the measurement reads
.save v(sample) v(outp) v(outn) v(stp) v(stn) v(vdd) v(mass) i(vsupply) i(vvr) v(dcff) v(xbench.range)
.save v(xbench.vr) v(xbench.vcm) v(xbench.xdut.ref) v(xbench.xdut.c2p) v(xbench.xdut.c2n) v(xbench.xdut.c2xp) v(xbench.xdut.c2xn)
.save v(xbench.xdut.p1) v(xbench.xdut.p1b) v(xbench.xdut.p1x) v(xbench.xdut.p1xb) v(xbench.xdut.p1e) v(xbench.xdut.p1eb)
.save v(xbench.xdut.p2) v(xbench.xdut.p2b) v(xbench.xdut.p2x) v(xbench.xdut.p2xb)
.save v(xbench.xdut.xreset_p.gate) v(xbench.xdut.xreset_p.top) v(xbench.xdut.xreset_p.bottom)
+ v(xbench.xdut.xreset_p.lift) v(xbench.xdut.xreset_p.release) v(xbench.xdut.xreset_p.pump_a)
+ v(xbench.xdut.xreset_p.pump_b)
.save v(xbench.xdut.xreset_n.gate) v(xbench.xdut.xreset_n.top) v(xbench.xdut.xreset_n.bottom)
+ v(xbench.xdut.xreset_n.lift) v(xbench.xdut.xreset_n.release) v(xbench.xdut.xreset_n.pump_a)
+ v(xbench.xdut.xreset_n.pump_b)
.save v(xbench.xdut.xhold_p.gate) v(xbench.xdut.xhold_p.top) v(xbench.xdut.xhold_p.bottom)
+ v(xbench.xdut.xhold_p.lift) v(xbench.xdut.xhold_p.release) v(xbench.xdut.xhold_p.pump_a)
+ v(xbench.xdut.xhold_p.pump_b)
.save v(xbench.xdut.xhold_n.gate) v(xbench.xdut.xhold_n.top) v(xbench.xdut.xhold_n.bottom)
+ v(xbench.xdut.xhold_n.lift) v(xbench.xdut.xhold_n.release) v(xbench.xdut.xhold_n.pump_a)
+ v(xbench.xdut.xhold_n.pump_b)
.save v(xbench.xdut.xtransfer_p.gate) v(xbench.xdut.xtransfer_p.top)
+ v(xbench.xdut.xtransfer_p.bottom) v(xbench.xdut.xtransfer_p.lift)
+ v(xbench.xdut.xtransfer_p.release) v(xbench.xdut.xtransfer_p.pump_a)
+ v(xbench.xdut.xtransfer_p.pump_b)
.save v(xbench.xdut.xtransfer_n.gate) v(xbench.xdut.xtransfer_n.top)
+ v(xbench.xdut.xtransfer_n.bottom) v(xbench.xdut.xtransfer_n.lift)
+ v(xbench.xdut.xtransfer_n.release) v(xbench.xdut.xtransfer_n.pump_a)
+ v(xbench.xdut.xtransfer_n.pump_b)
.save v(xbench.xdut.xhold_xp.gate) v(xbench.xdut.xhold_xp.top) v(xbench.xdut.xhold_xp.bottom)
+ v(xbench.xdut.xhold_xp.lift) v(xbench.xdut.xhold_xp.release) v(xbench.xdut.xhold_xp.pump_a)
+ v(xbench.xdut.xhold_xp.pump_b)
.save v(xbench.xdut.xhold_xn.gate) v(xbench.xdut.xhold_xn.top) v(xbench.xdut.xhold_xn.bottom)
+ v(xbench.xdut.xhold_xn.lift) v(xbench.xdut.xhold_xn.release) v(xbench.xdut.xhold_xn.pump_a)
+ v(xbench.xdut.xhold_xn.pump_b)
.save v(xbench.xdut.xtransfer_xp.gate) v(xbench.xdut.xtransfer_xp.top)
+ v(xbench.xdut.xtransfer_xp.bottom) v(xbench.xdut.xtransfer_xp.lift)
+ v(xbench.xdut.xtransfer_xp.release) v(xbench.xdut.xtransfer_xp.pump_a)
+ v(xbench.xdut.xtransfer_xp.pump_b)
.save v(xbench.xdut.xtransfer_xn.gate) v(xbench.xdut.xtransfer_xn.top)
+ v(xbench.xdut.xtransfer_xn.bottom) v(xbench.xdut.xtransfer_xn.lift)
+ v(xbench.xdut.xtransfer_xn.release) v(xbench.xdut.xtransfer_xn.pump_a)
+ v(xbench.xdut.xtransfer_xn.pump_b)
.save v(xbench.xdut.xdrive_mass.inb) v(xbench.xdut.xdrive_mass.down)
+ v(xbench.xdut.xdrive_mass.down_mid) v(xbench.xdut.xdrive_mass.up)
+ v(xbench.xdut.xdrive_mass.up_mid) v(xbench.xdut.xdrive_mass.upb)
+ v(xbench.xdut.xdrive_mass.up_delay) v(xbench.xdut.xdrive_mass.up_seen)
+ v(xbench.xdut.xdrive_mass.down_delay) v(xbench.xdut.xdrive_mass.down_seen)
+ v(xbench.xdut.xdrive_mass.gate) v(xbench.xdut.xdrive_mass.top) v(xbench.xdut.xdrive_mass.lift)
+ v(xbench.xdut.xdrive_mass.release) v(xbench.xdut.xdrive_mass.pump_a)
+ v(xbench.xdut.xdrive_mass.pump_b)
.save v(xbench.xdut.xdrive_ref.inb) v(xbench.xdut.xdrive_ref.down)
+ v(xbench.xdut.xdrive_ref.down_mid) v(xbench.xdut.xdrive_ref.up) v(xbench.xdut.xdrive_ref.up_mid)
+ v(xbench.xdut.xdrive_ref.upb) v(xbench.xdut.xdrive_ref.up_delay) v(xbench.xdut.xdrive_ref.up_seen)
+ v(xbench.xdut.xdrive_ref.down_delay) v(xbench.xdut.xdrive_ref.down_seen)
+ v(xbench.xdut.xdrive_ref.gate) v(xbench.xdut.xdrive_ref.top) v(xbench.xdut.xdrive_ref.lift)
+ v(xbench.xdut.xdrive_ref.release) v(xbench.xdut.xdrive_ref.pump_a)
+ v(xbench.xdut.xdrive_ref.pump_b)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run

* samples, supply currents and excitation edges over the whole run
wrdata channel_wave.txt v(sample) v(outp) v(outn) v(stp) v(stn) v(vdd) v(dcff) i(vsupply) i(vvr)
+ v(xbench.vr) v(mass) v(xbench.xdut.ref) v(xbench.xdut.p1) v(xbench.xdut.p1e) v(xbench.xdut.p2)

* gate-oxide nodes from just before the last cycle
* The copy starts 100 ns before the last cycle to keep the file small.
let cut-tstart = oxide_from
cutout
wrdata channel_oxide_wave.txt v(vdd) v(xbench.vr) v(outp) v(outn) v(stp) v(stn) v(mass) v(xbench.vcm) v(xbench.xdut.ref)
+ v(xbench.xdut.c2p) v(xbench.xdut.c2n) v(xbench.xdut.c2xp) v(xbench.xdut.c2xn) v(xbench.xdut.p1) v(xbench.xdut.p1b)
+ v(xbench.xdut.p1x) v(xbench.xdut.p1xb) v(xbench.xdut.p1e) v(xbench.xdut.p1eb) v(xbench.xdut.p2) v(xbench.xdut.p2b) v(xbench.xdut.p2x) v(xbench.xdut.p2xb)
+ v(xbench.xdut.xreset_p.gate) v(xbench.xdut.xreset_p.top) v(xbench.xdut.xreset_p.bottom) v(xbench.xdut.xreset_p.lift)
+ v(xbench.xdut.xreset_p.release) v(xbench.xdut.xreset_p.pump_a) v(xbench.xdut.xreset_p.pump_b)
+ v(xbench.xdut.xreset_n.gate) v(xbench.xdut.xreset_n.top) v(xbench.xdut.xreset_n.bottom) v(xbench.xdut.xreset_n.lift)
+ v(xbench.xdut.xreset_n.release) v(xbench.xdut.xreset_n.pump_a) v(xbench.xdut.xreset_n.pump_b)
+ v(xbench.xdut.xhold_p.gate) v(xbench.xdut.xhold_p.top) v(xbench.xdut.xhold_p.bottom) v(xbench.xdut.xhold_p.lift)
+ v(xbench.xdut.xhold_p.release) v(xbench.xdut.xhold_p.pump_a) v(xbench.xdut.xhold_p.pump_b) v(xbench.xdut.xhold_n.gate)
+ v(xbench.xdut.xhold_n.top) v(xbench.xdut.xhold_n.bottom) v(xbench.xdut.xhold_n.lift) v(xbench.xdut.xhold_n.release)
+ v(xbench.xdut.xhold_n.pump_a) v(xbench.xdut.xhold_n.pump_b) v(xbench.xdut.xtransfer_p.gate)
+ v(xbench.xdut.xtransfer_p.top) v(xbench.xdut.xtransfer_p.bottom) v(xbench.xdut.xtransfer_p.lift)
+ v(xbench.xdut.xtransfer_p.release) v(xbench.xdut.xtransfer_p.pump_a) v(xbench.xdut.xtransfer_p.pump_b)
+ v(xbench.xdut.xtransfer_n.gate) v(xbench.xdut.xtransfer_n.top) v(xbench.xdut.xtransfer_n.bottom)
+ v(xbench.xdut.xtransfer_n.lift) v(xbench.xdut.xtransfer_n.release) v(xbench.xdut.xtransfer_n.pump_a)
+ v(xbench.xdut.xtransfer_n.pump_b) v(xbench.xdut.xhold_xp.gate) v(xbench.xdut.xhold_xp.top)
+ v(xbench.xdut.xhold_xp.bottom) v(xbench.xdut.xhold_xp.lift) v(xbench.xdut.xhold_xp.release)
+ v(xbench.xdut.xhold_xp.pump_a) v(xbench.xdut.xhold_xp.pump_b) v(xbench.xdut.xhold_xn.gate) v(xbench.xdut.xhold_xn.top)
+ v(xbench.xdut.xhold_xn.bottom) v(xbench.xdut.xhold_xn.lift) v(xbench.xdut.xhold_xn.release)
+ v(xbench.xdut.xhold_xn.pump_a) v(xbench.xdut.xhold_xn.pump_b) v(xbench.xdut.xtransfer_xp.gate)
+ v(xbench.xdut.xtransfer_xp.top) v(xbench.xdut.xtransfer_xp.bottom) v(xbench.xdut.xtransfer_xp.lift)
+ v(xbench.xdut.xtransfer_xp.release) v(xbench.xdut.xtransfer_xp.pump_a) v(xbench.xdut.xtransfer_xp.pump_b)
+ v(xbench.xdut.xtransfer_xn.gate) v(xbench.xdut.xtransfer_xn.top) v(xbench.xdut.xtransfer_xn.bottom)
+ v(xbench.xdut.xtransfer_xn.lift) v(xbench.xdut.xtransfer_xn.release) v(xbench.xdut.xtransfer_xn.pump_a)
+ v(xbench.xdut.xtransfer_xn.pump_b) v(xbench.xdut.xdrive_mass.inb) v(xbench.xdut.xdrive_mass.down)
+ v(xbench.xdut.xdrive_mass.down_mid) v(xbench.xdut.xdrive_mass.up) v(xbench.xdut.xdrive_mass.up_mid)
+ v(xbench.xdut.xdrive_mass.upb) v(xbench.xdut.xdrive_mass.up_delay) v(xbench.xdut.xdrive_mass.up_seen)
+ v(xbench.xdut.xdrive_mass.down_delay) v(xbench.xdut.xdrive_mass.down_seen) v(xbench.xdut.xdrive_mass.gate)
+ v(xbench.xdut.xdrive_mass.top) v(xbench.xdut.xdrive_mass.lift) v(xbench.xdut.xdrive_mass.release)
+ v(xbench.xdut.xdrive_mass.pump_a) v(xbench.xdut.xdrive_mass.pump_b) v(xbench.xdut.xdrive_ref.inb)
+ v(xbench.xdut.xdrive_ref.down) v(xbench.xdut.xdrive_ref.down_mid) v(xbench.xdut.xdrive_ref.up)
+ v(xbench.xdut.xdrive_ref.up_mid) v(xbench.xdut.xdrive_ref.upb) v(xbench.xdut.xdrive_ref.up_delay)
+ v(xbench.xdut.xdrive_ref.up_seen) v(xbench.xdut.xdrive_ref.down_delay) v(xbench.xdut.xdrive_ref.down_seen)
+ v(xbench.xdut.xdrive_ref.gate) v(xbench.xdut.xdrive_ref.top) v(xbench.xdut.xdrive_ref.lift)
+ v(xbench.xdut.xdrive_ref.release) v(xbench.xdut.xdrive_ref.pump_a) v(xbench.xdut.xdrive_ref.pump_b)
.endc
.end
