* Bootstrapped transmission gate

.subckt tg_switch a b clk clkb vdd vss

* main switch
xmain_n a gate b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 ohm at 1.25 V, ss_cold
xmain_p a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts only near 1.25 V, fast corners

* half-width dummies on b
* dummy_n is driven by clkb itself. A bootstrap of its own would have to take
* the gate charge from b through its capacitor, which undoes the dummy.
xdummy_n b clkb b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of main_n
xdummy_p b clk b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of main_p

* charge pump for the top-plate charger
* start_a and start_b hold the pump nodes near vdd before the first edge.
xstart_a vdd vdd pump_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off once pumping
xstart_b vdd vdd pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off once pumping
xpump_a vdd pump_b pump_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refills pump_a, 5 fF load
xpump_b vdd pump_a pump_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refills pump_b, 5 fF load
xcpump_a pump_a clkb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, lifts pump_a to 1.8 vdd
xcpump_b pump_b clk sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, lifts pump_b to 1.8 vdd

* bootstrap, follows a
* The bottom plate is tied to a, the driven node, so the gate rides at
* V(a) + vdd and main_n keeps Vgs near vdd over the whole range. While the
* switch is off every node here sits at vss or vdd and none of it touches b.
xcharge vdd pump_a top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills top within the off phase
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=13.5 $ 250 fF, keeps Vgs above 0.9 vdd
xground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds bottom within 1 ns
xinput a gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts bottom to a within 1 ns
xlift gate lift top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, so the gate rises no faster than input follows
xlift_off lift clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less clock kick on lift
xlift_start lift clk bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less clock kick on lift
xlift_hold lift gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps lift on bottom as it rises

* gate release, and a first step of gate charge from vdd
* precharge lifts the gate to about vdd - Vt before top is switched on, so
* the bottom plate does not dip below vss while input is still off.
xprecharge vdd clk release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate to 0.8 V within 1 ns
xrelease_hi gate vdd release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shields release from the boosted gate
xrelease_lo release clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate off within 1 ns

.ends tg_switch
