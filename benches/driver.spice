excitation_driver edges, skew, settling and overlap

* supplies
vdd vdd 0 {vdd}
vvr vr_source 0 {vr}
rvr vr_source vr 50

* clocks, p1 high from 1 us to 2 us, 3 us to 4 us and from 5 us on
vclk clk_source 0 pulse({vdd} 0 1u 1n 1n 999n 2u)
vclkb clkb_source 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_source clk 50
rclkb clkb_source clkb 50

* phase inverters, standing in for the phase generator outputs
xp1_n in_ref clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_p in_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b_n in_mass clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b_p in_mass clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers, each sensed at vr, out and vss and loaded with 2 pF
vsense_mass vr vr_mass 0
vsense_mass_out mass_pin mass 0
vsense_mass_vss vss_mass 0 0
xmass in_mass mass_pin vr_mass vdd vss_mass excitation_driver
xload_mass mass 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vsense_ref vr vr_ref 0
vsense_ref_out ref_pin ref 0
vsense_ref_vss vss_ref 0 0
xref in_ref ref_pin vr_ref vdd vss_ref excitation_driver
xload_ref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.tran 0.1n 6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vr i(vsense_mass) i(vsense_mass_out) i(vsense_mass_vss) i(vsense_ref) i(vsense_ref_out) i(vsense_ref_vss)
foreach name mass ref
  save in_$name $name vr_$name x{$name}.inb x{$name}.upb x{$name}.up x{$name}.down x{$name}.up_mid x{$name}.down_mid
  save x{$name}.up_seen x{$name}.down_seen x{$name}.up_delay x{$name}.down_delay
  save x{$name}.gate x{$name}.lift x{$name}.release x{$name}.pump_a x{$name}.pump_b x{$name}.top
end
run

* write the supply, vr and the pin currents of each driver
wrdata driver.txt v(vdd) v(vr) i(vsense_mass) i(vsense_mass_out) i(vsense_mass_vss) i(vsense_ref) i(vsense_ref_out) i(vsense_ref_vss)

* write the input, output and inner nodes of each driver
foreach name mass ref
  wrdata driver_{$name}.txt v(in_$name) v($name) v(vr_$name) v(x{$name}.inb) v(x{$name}.upb) v(x{$name}.up) v(x{$name}.down) v(x{$name}.up_mid) v(x{$name}.down_mid) v(x{$name}.up_seen) v(x{$name}.down_seen) v(x{$name}.up_delay) v(x{$name}.down_delay) v(x{$name}.gate) v(x{$name}.lift) v(x{$name}.release) v(x{$name}.pump_a) v(x{$name}.pump_b) v(x{$name}.top)
end
.endc
.end
