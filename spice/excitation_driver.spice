* Excitation driver

.subckt excitation_driver in out vr vdd vss

* input inverter
xinb_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinb_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2x for balance

* pull-down gate: in low and pull-up seen off
xdown_na down in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdown_nb down up_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdown_pa down_mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, sets the fall delay
xdown_pb down up_seen down_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, sets the fall delay

* pull-up enable: in high and pull-down seen off
xup_na up inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xup_nb up down_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xup_pa up_mid inb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xup_pb up down_seen up_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xupb_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xupb_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2x for balance

* break-before-make delays
* Each switch is seen off only two inverter delays after its own drive has
* fallen, which covers the release of the bootstrapped pull-up gate.
xup_delay_n up_delay up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay capacitor
xup_delay_p up_delay up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the delay capacitor
xup_seen_n up_seen up_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the gate input firmly
xup_seen_p up_seen up_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, holds the gate input firmly
xup_delay_cap up_delay vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, sets the delay
xdown_delay_n down_delay down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay capacitor
xdown_delay_p down_delay down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the delay capacitor
xdown_delay_cap down_delay vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, sets the delay
xdown_seen_n down_seen down_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the gate input firmly
xdown_seen_p down_seen down_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, holds the gate input firmly

* output switches
xpulldown out down vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fall edge matched to the pull-up rise
xpullup vr gate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ns on 2 pF at ss_cold

* charge pump for the top-plate charger
* start_a and start_b hold the pump nodes near vdd before the first edge.
xstart_a vdd vdd pump_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off once pumping
xstart_b vdd vdd pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off once pumping
xpump_a vdd pump_b pump_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refills pump_a, 5 fF load
xpump_b vdd pump_a pump_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refills pump_b, 5 fF load
xcpump_a pump_a upb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, lifts pump_a to 1.8 vdd
xcpump_b pump_b up sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, lifts pump_b to 1.8 vdd

* bootstrap, follows out
* The bottom plate is out itself, so the pull-up gate rides at V(out) + vdd
* through the whole rise. Following vr instead would put vr + vdd across
* the oxide while out is still low.
xcharge vdd pump_a top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills top within the low phase
xcboot top out sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, keeps Vgs near 0.9 vdd
xlift gate lift top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, gate rises in 1 ns
xlift_off lift up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less kick on lift
xlift_start lift up out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less kick on lift
xlift_hold lift gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps lift on out as it rises

* gate release, and a first step of gate charge from vdd
xprecharge vdd up release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate to 0.8 V within 1 ns
xrelease_hi gate vdd release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shields release from the boosted gate
xrelease_lo release upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate off within 1 ns

* edge loads
* An input edge couples through the gate overlaps onto these nodes while
* neither of their devices holds them, which at ss_cold, where Vtn + |Vtp|
* exceeds vdd, is part of every edge. Without the loads they rose 25 to
* 41 mV above vdd there, and 13 mV with them.
* The drawn cell couples inb and upb to their neighbours as well, which took
* them 16 mV and 18 mV above vdd at ss_cold with 20 fF on inb and no load on
* upb, so inb carries 34 fF and upb 20 fF.
xinb_load inb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, holds inb against the drawn cell's coupling
xupb_load upb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, holds upb against the drawn cell's coupling
xup_seen_load up_seen vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xdown_seen_load down_seen vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xup_mid_load up_mid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xdown_mid_load down_mid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
* down is still high when the other driver's release pulls ref below vss
* through the sensor, so it carries twice the load of the others.
xdown_load down vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF

.ends excitation_driver
