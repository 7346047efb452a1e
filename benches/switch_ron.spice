tg_switch on-resistance, oxide stress, injection and hold

* supplies and clocks, on from 1 us to 2 us, 3 us to 4 us and 5 us to 6 us
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vclkb clkb_source 0 pulse({vdd} 0 1u 1n 1n 999n 2u)
rclk clk_source clk 50
rclkb clkb_source clkb 50

* on-resistance points, a held at the node voltage and b 10 mV above it
va1 a_1 0 0.55
vb1 b_1 0 0.56
x1 a_1 b_1 clk clkb vdd 0 tg_switch
va2 a_2 0 0.65
vb2 b_2 0 0.66
x2 a_2 b_2 clk clkb vdd 0 tg_switch
va3 a_3 0 0.75
vb3 b_3 0 0.76
x3 a_3 b_3 clk clkb vdd 0 tg_switch
va4 a_4 0 0.85
vb4 b_4 0 0.86
x4 a_4 b_4 clk clkb vdd 0 tg_switch
va5 a_5 0 0.9
vb5 b_5 0 0.91
x5 a_5 b_5 clk clkb vdd 0 tg_switch
va6 a_6 0 0.95
vb6 b_6 0 0.96
x6 a_6 b_6 clk clkb vdd 0 tg_switch
va7 a_7 0 1.05
vb7 b_7 0 1.06
x7 a_7 b_7 clk clkb vdd 0 tg_switch
va8 a_8 0 1.15
vb8 b_8 0 1.16
x8 a_8 b_8 clk clkb vdd 0 tg_switch
va9 a_9 0 1.25
vb9 b_9 0 1.26
x9 a_9 b_9 clk clkb vdd 0 tg_switch

* injection at 0.9 V into a virtual ground
* The load is the sensor model (plate and stator parasitic) plus Cref and C2.
* vsense10 carries all the charge that the switch moves into b.
va10 a_source_10 0 0.9
ra10 a_source_10 a_10 50
x10 a_10 b_10 clk clkb vdd 0 tg_switch
vsense10 b_10 load_10 0
csensor10 load_10 0 2p
xcref10 load_10 0 sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* hold, with a moved by 0.27 V either way while the switch is off
va11 a_source_11 0 pwl(0 0.9 6.05u 0.9 6.15u 1.17)
ra11 a_source_11 a_11 50
x11 a_11 b_11 clk clkb vdd 0 tg_switch
csensor11 b_11 0 2p
xcref11 b_11 0 sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
va12 a_source_12 0 pwl(0 0.9 6.05u 0.9 6.15u 0.63)
ra12 a_source_12 a_12 50
x12 a_12 b_12 clk clkb vdd 0 tg_switch
csensor12 b_12 0 2p
xcref12 b_12 0 sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

.ic v(load_10)=0.9 v(b_11)=0.9 v(b_12)=0.9
.tran 0.5n 7u

.control
set num_threads=1
run

* on-resistance from the b current late in the third on phase
let late_on = (time gt 5.90u) * (time lt 5.95u)
let ron_max = 0
let on_max = 0
let off_max = 0
let k = 1
foreach name 0p55 0p65 0p75 0p85 0p9 0p95 1p05 1p15 1p25
  let current = -i(vb$&k)
  let current_on = mean(late_on*current)/mean(late_on)
  let ron = 0.01/current_on
  echo "ron_{$name}_ohm = $&ron"
  if ron > ron_max
    let ron_max = ron
  end
  * turn-on and turn-off times from the clock crossing vdd/2
  let reached = (time gt 5.0005u) * (current gt 0.9*current_on)
  let on_ns = 1e9*(vecmin(time + (1 - reached)) - 5.0005u)
  let gone = (time gt 6.0005u) * (abs(current) lt 0.1*current_on)
  let off_ns = 1e9*(vecmin(time + (1 - gone)) - 6.0005u)
  if on_ns > on_max
    let on_max = on_ns
  end
  if off_ns > off_max
    let off_max = off_ns
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "on_ns = $&on_max"
echo "off_ns = $&off_max"

* largest gate-oxide voltage over the last on/off cycle, every instance
let window = time gt 4.99u
let oxide = 0*time
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let a = v(a_$k)
  let b = v(b_$k)
  let gate = v(x{$k}.gate)
  let top = v(x{$k}.top)
  let bottom = v(x{$k}.bottom)
  let lift = v(x{$k}.lift)
  let release = v(x{$k}.release)
  let pump_a = v(x{$k}.pump_a)
  let pump_b = v(x{$k}.pump_b)
  let clk = v(clk)
  let clkb = v(clkb)
  let supply = v(vdd)
  let stress = abs(gate - a)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(gate - b)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(gate - bottom)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(gate - lift)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(gate - supply)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(lift - top)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clkb - a)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clkb - b)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clkb - bottom)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clkb - release)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clkb)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clk - b)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clk - lift)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clk - bottom)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clk - release)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(clk - supply)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(supply - release)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(pump_a - supply)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(pump_a - top)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(pump_a - pump_b)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
  let stress = abs(pump_b - supply)
  let oxide = 0.5*(oxide + stress + abs(oxide - stress))
end
let oxide_max = vecmax(window*oxide)
echo "oxide_max_v = $&oxide_max"
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"

* charge into b across the turn-off at 6 us
let charge = integ(i(vsense10))
let before = (time gt 5.98u) * (time lt 5.99u)
let after = (time gt 6.04u) * (time lt 6.05u)
let injection_fc = 1e15*(mean(after*charge)/mean(after) - mean(before*charge)/mean(before))
echo "injection_fc = $&injection_fc"

* drift of b over the off phase while a moves
let start = (time gt 6.02u) * (time lt 6.03u)
let finish = (time gt 6.97u) * (time lt 6.98u)
let drift_up_uv = 1e6*(mean(finish*v(b_11))/mean(finish) - mean(start*v(b_11))/mean(start))
let drift_down_uv = 1e6*(mean(finish*v(b_12))/mean(finish) - mean(start*v(b_12))/mean(start))
echo "drift_up_uv = $&drift_up_uv"
echo "drift_down_uv = $&drift_down_uv"

* average supply and clock current for each instance over the last cycle
let drawn = integ(-i(vdd) - i(vclk) - i(vclkb))
let first = (time gt 4.99u) * (time lt 5u)
let last = time gt 6.99u
let supply_na = 1e9*(mean(last*drawn)/mean(last) - mean(first*drawn)/mean(first))/2u/12
echo "supply_na = $&supply_na"
.endc
.end
