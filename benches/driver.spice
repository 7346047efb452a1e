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

* drivers, each sensed at vr and loaded with 2 pF
vsense_mass vr vr_mass 0
xmass in_mass mass vr_mass vdd 0 excitation_driver
xload_mass mass 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vsense_ref vr vr_ref 0
xref in_ref ref vr_ref vdd 0 excitation_driver
xload_ref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.save all @m.xmass.xpulldown.msky130_fd_pr__nfet_01v8[id]
.save @m.xref.xpulldown.msky130_fd_pr__nfet_01v8[id]
.tran 0.1n 6u

.control
set num_threads=1
run

* thresholds and windows
let half = v(vdd)[0]/2
let level = v(vr)[length(time)-1]
let first = (time gt 3.9u)*(time lt 4.9u)
let second = time gt 4.9u
let first_end = (time gt 4.85u)*(time lt 4.9u)
let second_end = time gt 5.95u
let first_start = (time gt 3.9u)*(time lt 3.95u)

* p1 falls near 4 us: mass rises, ref falls
let mass_in = vecmin(time + (1 - first*(v(in_mass) gt half)))
let ref_in = vecmin(time + (1 - first*(v(in_ref) lt half)))
let mass_high = mean(first_end*v(mass))/mean(first_end)
let ref_low = mean(first_end*v(ref))/mean(first_end)
let ref_before = mean(first_start*v(ref))/mean(first_start)
let mass_10 = vecmin(time + (1 - first*(v(mass) gt 0.1*mass_high)))
let mass_50 = vecmin(time + (1 - first*(v(mass) gt 0.5*mass_high)))
let mass_90 = vecmin(time + (1 - first*(v(mass) gt 0.9*mass_high)))
let ref_90 = vecmin(time + (1 - first*(v(ref) lt 0.9*ref_before)))
let ref_50 = vecmin(time + (1 - first*(v(ref) lt 0.5*ref_before)))
let ref_10 = vecmin(time + (1 - first*(v(ref) lt 0.1*ref_before)))

* p1 rises near 5 us: mass falls, ref rises
let mass_in_2 = vecmin(time + (1 - second*(v(in_mass) lt half)))
let ref_in_2 = vecmin(time + (1 - second*(v(in_ref) gt half)))
let mass_low = mean(second_end*v(mass))/mean(second_end)
let ref_high = mean(second_end*v(ref))/mean(second_end)
let mass_f90 = vecmin(time + (1 - second*(v(mass) lt 0.9*mass_high)))
let mass_f10 = vecmin(time + (1 - second*(v(mass) lt 0.1*mass_high)))
let ref_r10 = vecmin(time + (1 - second*(v(ref) gt 0.1*ref_high)))
let ref_r90 = vecmin(time + (1 - second*(v(ref) gt 0.9*ref_high)))

* worst 10-90 % edges of both drivers
let rise_a = 1e9*(mass_90 - mass_10)
let rise_b = 1e9*(ref_r90 - ref_r10)
let rise_ns = 0.5*(rise_a + rise_b + abs(rise_a - rise_b))
let fall_a = 1e9*(ref_10 - ref_90)
let fall_b = 1e9*(mass_f10 - mass_f90)
let fall_ns = 0.5*(fall_a + fall_b + abs(fall_a - fall_b))
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
let skew_ns = 1e9*(mass_50 - ref_50)
echo "skew_ns = $&skew_ns"

* settling to 0.01 % of vr, worst of the four edges
let band = 1e-4*level
let outside = first*(abs(v(mass) - mass_high) gt band)
let settle_a = 1e9*(vecmax(time*outside) - mass_in)
let outside = first*(abs(v(ref) - ref_low) gt band)
let settle_b = 1e9*(vecmax(time*outside) - ref_in)
let outside = second*(abs(v(mass) - mass_low) gt band)
let settle_c = 1e9*(vecmax(time*outside) - mass_in_2)
let outside = second*(abs(v(ref) - ref_high) gt band)
let settle_d = 1e9*(vecmax(time*outside) - ref_in_2)
let settle_ns = 0.5*(settle_a + settle_b + abs(settle_a - settle_b))
let settle_ns = 0.5*(settle_ns + settle_c + abs(settle_ns - settle_c))
let settle_ns = 0.5*(settle_ns + settle_d + abs(settle_ns - settle_d))
echo "settle_ns = $&settle_ns"

* largest gate-oxide voltage over the last two edges, every device pair
let window = time gt 3.9u
let oxide = 0*time
foreach name mass ref
  let stress = abs(v(in_$name) - v(x{$name}.inb))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(in_$name))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(in_$name) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(in_$name) - v(x{$name}.down))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(in_$name) - v(x{$name}.down_mid))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_seen) - v(x{$name}.down))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_seen))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_seen) - v(x{$name}.down_mid))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.inb) - v(x{$name}.up))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.inb))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.inb) - v(x{$name}.up_mid))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.inb) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_seen) - v(x{$name}.up))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_seen))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_seen) - v(x{$name}.up_mid))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v(x{$name}.upb))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v(x{$name}.up_delay))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v(x{$name}.lift))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v($name))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up) - v(x{$name}.release))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_delay) - v(x{$name}.up_seen))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_delay))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.up_delay) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down) - v(x{$name}.down_delay))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down) - v($name))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_delay) - v(x{$name}.down_seen))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_delay))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.down_delay) - v(vdd))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.gate) - v(vr_$name))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.gate) - v($name))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.gate) - v(x{$name}.lift))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(vdd) - v(x{$name}.gate))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(vdd) - v(x{$name}.release))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(vdd) - v(x{$name}.pump_a))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(vdd) - v(x{$name}.pump_b))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.pump_b) - v(x{$name}.pump_a))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.pump_a) - v(x{$name}.top))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.lift) - v(x{$name}.top))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.upb) - v(x{$name}.release))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(v(x{$name}.upb))
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
end
let oxide_max = vecmax(window*oxide)
echo "oxide_max_v = $&oxide_max"
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"

* overlap: current that passes through both switches of one driver at once
let pull_mass = @m.xmass.xpulldown.msky130_fd_pr__nfet_01v8[id]
let pull_ref = @m.xref.xpulldown.msky130_fd_pr__nfet_01v8[id]
let from_vr = i(vsense_mass)
let through = 0.5*(from_vr + pull_mass - abs(from_vr - pull_mass))
let shoot_a = vecmax(through)
let from_vr = i(vsense_ref)
let through = 0.5*(from_vr + pull_ref - abs(from_vr - pull_ref))
let shoot_b = vecmax(through)
let shoot_ua = 1e6*0.5*(shoot_a + shoot_b + abs(shoot_a - shoot_b))
echo "shoot_ua = $&shoot_ua"
.endc
.end
