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
set wr_singlescale
set wr_vecnames
save clk clkb vdd b_11 b_12 i(vdd) i(vclk) i(vclkb) i(vsense10)
save i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  save a_$k b_$k x{$k}.gate x{$k}.top x{$k}.bottom x{$k}.lift x{$k}.release x{$k}.pump_a x{$k}.pump_b
end
run

* write the b currents, the held nodes, the clocks and the supply currents
wrdata switch_ron.txt i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vsense10) v(b_11) v(b_12) v(clk) v(clkb) v(vdd) i(vdd) i(vclk) i(vclkb)

* write the gate-oxide nodes of every instance
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  wrdata switch_ron_{$k}.txt v(a_$k) v(b_$k) v(x{$k}.gate) v(x{$k}.top) v(x{$k}.bottom) v(x{$k}.lift) v(x{$k}.release) v(x{$k}.pump_a) v(x{$k}.pump_b)
end
.endc
.end
