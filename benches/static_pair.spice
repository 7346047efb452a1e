* Channel held in one phase, two copies

.include static_channel.spice
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice

* Blocks that the configuration does not list come from their schematics.
.include ../spice/ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/tg_switch.spice
.include ../spice/cap_array.spice
.include ../spice/excitation_driver.spice
.include ../spice/phase_generator.spice

* rate, bias and range
.param period=2u ibias=10u range=0

* supplies and references, shared by both copies
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 dc 0.9 ac 1
ven en_src 0 {vdd}
vrange range_src 0 {range * vdd}
vdc dcff 0 0

* Each copy runs one clock cycle and a half so that its bootstraps charge as
* in operation, then stays in one phase: high (p1) for the reset copy and low
* (p2) for the transfer copy. The DC value is that final phase. Three cycles
* moved the margins by under 0.1 degree and the noise by under 0.2 %.
vclk1 clk1_src 0 dc {vdd} pwl(0 {vdd} {period / 2} {vdd} {period / 2 + 1n} 0
+ {period} 0 {period + 1n} {vdd})
vclk2 clk2_src 0 dc 0 pwl(0 {vdd} {period / 2} {vdd} {period / 2 + 1n} 0
+ {period} 0 {period + 1n} {vdd} {1.5 * period} {vdd} {1.5 * period + 1n} 0)

* transfer-phase copy
rclk2 clk2_src clk2 50
ren2 en_src en2 1k
rrange2 range_src range2 1k
rvr2 vr_src vr2 50
rvcm2 vcm_src vcm2 50
ibias2 vdd ibias2 {ibias}
xp2 vgp2 vgn2 inp2 inn2 cmfbl2 cmfba2 vbcm2 mass2 outp2 outn2 clk2 en2 range2 ibias2 vcm2
+ vr2 vdd 0 static_channel
xsensor2 mass2 vgp2 vgn2 dcff 0 mems_sensor

* reset-phase copy
rclk1 clk1_src clk1 50
ren1 en_src en1 1k
rrange1 range_src range1 1k
rvr1 vr_src vr1 50
rvcm1 vcm_src vcm1 50
ibias1 vdd ibias1 {ibias}
xp1 vgp1 vgn1 inp1 inn1 cmfbl1 cmfba1 vbcm1 mass1 outp1 outn1 clk1 en1 range1 ibias1 vcm1
+ vr1 vdd 0 static_channel
xsensor1 mass1 vgp1 vgn1 dcff 0 mems_sensor

* loop probes: a series source toward the amplifier and a current into the return side
vprobe2p inp2 vgp2 dc 0 ac 0
vprobe2n inn2 vgn2 dc 0 ac 0
iprobe2p 0 vgp2 dc 0 ac 0
iprobe2n 0 vgn2 dc 0 ac 0
vprobe2c cmfba2 cmfbl2 dc 0 ac 0
iprobe2c 0 cmfbl2 dc 0 ac 0
vprobe1c cmfba1 cmfbl1 dc 0
vprobe1p inp1 vgp1 dc 0 ac 0
vprobe1n inn1 vgn1 dc 0 ac 0
iprobe1p 0 vgp1 dc 0 ac 0
iprobe1n 0 vgn1 dc 0 ac 0

* DC paths far below the loops
* The virtual grounds of the transfer copy and both CMFB nodes are reached
* only by capacitors. The CMFB path holds cmfb at vbcm plus the output
* common-mode error, which is where the switched capacitors hold it.
rdc2p outn2 vgp2 1e9 noisy=0
rdc2n outp2 vgn2 1e9 noisy=0
bcm2 cmref2 0 v = v(vbcm2) + (v(outp2) + v(outn2)) / 2 - v(vcm2)
rcm2 cmref2 cmfbl2 1e9 noisy=0
bcm1 cmref1 0 v = v(vbcm1) + (v(outp1) + v(outn1)) / 2 - v(vcm1)
rcm1 cmref1 cmfbl1 1e9 noisy=0

* The C2X outer plates float in both phases of the low range.
rdcx2p xp2.c2xp vcm2 1e9 noisy=0
rdcx2n xp2.c2xn vcm2 1e9 noisy=0
rdcx1p xp1.c2xp vcm1 1e9 noisy=0
rdcx1n xp1.c2xn vcm1 1e9 noisy=0

* Bootstrap tops, held in the small-signal runs at the level the transient
* left them. An operating point alone leaves them wherever leakage puts them.
rforce_p2reset_p xp2.xreset_p.top force_p2reset_p 1e15 noisy=0
vforce_p2reset_p force_p2reset_p 0 0
rforce_p2reset_n xp2.xreset_n.top force_p2reset_n 1e15 noisy=0
vforce_p2reset_n force_p2reset_n 0 0
rforce_p2hold_p xp2.xhold_p.top force_p2hold_p 1e15 noisy=0
vforce_p2hold_p force_p2hold_p 0 0
rforce_p2hold_n xp2.xhold_n.top force_p2hold_n 1e15 noisy=0
vforce_p2hold_n force_p2hold_n 0 0
rforce_p2transfer_p xp2.xtransfer_p.top force_p2transfer_p 1e15 noisy=0
vforce_p2transfer_p force_p2transfer_p 0 0
rforce_p2transfer_n xp2.xtransfer_n.top force_p2transfer_n 1e15 noisy=0
vforce_p2transfer_n force_p2transfer_n 0 0
rforce_p2hold_xp xp2.xhold_xp.top force_p2hold_xp 1e15 noisy=0
vforce_p2hold_xp force_p2hold_xp 0 0
rforce_p2hold_xn xp2.xhold_xn.top force_p2hold_xn 1e15 noisy=0
vforce_p2hold_xn force_p2hold_xn 0 0
rforce_p2transfer_xp xp2.xtransfer_xp.top force_p2transfer_xp 1e15 noisy=0
vforce_p2transfer_xp force_p2transfer_xp 0 0
rforce_p2transfer_xn xp2.xtransfer_xn.top force_p2transfer_xn 1e15 noisy=0
vforce_p2transfer_xn force_p2transfer_xn 0 0
rforce_p2drive_mass xp2.xdrive_mass.top force_p2drive_mass 1e15 noisy=0
vforce_p2drive_mass force_p2drive_mass 0 0
rforce_p2drive_ref xp2.xdrive_ref.top force_p2drive_ref 1e15 noisy=0
vforce_p2drive_ref force_p2drive_ref 0 0
rforce_p1reset_p xp1.xreset_p.top force_p1reset_p 1e15 noisy=0
vforce_p1reset_p force_p1reset_p 0 0
rforce_p1reset_n xp1.xreset_n.top force_p1reset_n 1e15 noisy=0
vforce_p1reset_n force_p1reset_n 0 0
rforce_p1hold_p xp1.xhold_p.top force_p1hold_p 1e15 noisy=0
vforce_p1hold_p force_p1hold_p 0 0
rforce_p1hold_n xp1.xhold_n.top force_p1hold_n 1e15 noisy=0
vforce_p1hold_n force_p1hold_n 0 0
rforce_p1transfer_p xp1.xtransfer_p.top force_p1transfer_p 1e15 noisy=0
vforce_p1transfer_p force_p1transfer_p 0 0
rforce_p1transfer_n xp1.xtransfer_n.top force_p1transfer_n 1e15 noisy=0
vforce_p1transfer_n force_p1transfer_n 0 0
rforce_p1hold_xp xp1.xhold_xp.top force_p1hold_xp 1e15 noisy=0
vforce_p1hold_xp force_p1hold_xp 0 0
rforce_p1hold_xn xp1.xhold_xn.top force_p1hold_xn 1e15 noisy=0
vforce_p1hold_xn force_p1hold_xn 0 0
rforce_p1transfer_xp xp1.xtransfer_xp.top force_p1transfer_xp 1e15 noisy=0
vforce_p1transfer_xp force_p1transfer_xp 0 0
rforce_p1transfer_xn xp1.xtransfer_xn.top force_p1transfer_xn 1e15 noisy=0
vforce_p1transfer_xn force_p1transfer_xn 0 0
rforce_p1drive_mass xp1.xdrive_mass.top force_p1drive_mass 1e15 noisy=0
vforce_p1drive_mass force_p1drive_mass 0 0
rforce_p1drive_ref xp1.xdrive_ref.top force_p1drive_ref 1e15 noisy=0
vforce_p1drive_ref force_p1drive_ref 0 0

.ic v(cmfbl1)=0.8 v(cmfbl2)=0.8

