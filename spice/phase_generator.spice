* Two-phase clock generator
.subckt phase_generator clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb p2e vdd vss

* Invert the clock
xmn_clk_b clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the clock line
xmp_clk_b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load on the clock line

* Gate phase 1 with clk, en and p2
* phase1 falls at once when clk falls and ramps up through the long PMOS once p2 has fallen, which sets the p2 to p1e gap.
xmn_phase1_clk phase1 clk_b phase1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall into the ramp capacitor
xmn_phase1_en phase1_stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall into the ramp capacitor
xmn_phase1_p2 phase1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds phase1 low after clk rises
xmp_phase1_clk phase1_pull clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the snap current
xmp_phase1_en phase1_pull en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold only
xmp_phase1_p2 phase1 p2 phase1_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 um channel sets the gap ramp
xcap_phase1 phase1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF ramp capacitor beside 18 fF of drawn wiring
* Snap phase1 high once phase1_b starts to fall, so that p1e gets a short edge from a slow ramp.
* The snap device hangs from phase1_pull, which is cut off while clk is low, so it never fights the pull-down.
xmp_phase1_snap phase1 phase1_b phase1_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than the ramp device

* Sharpen the phase 1 ramp
xmn_phase1_b phase1_b phase1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ sharpens the ramp, drives the snap
xmp_phase1_b phase1_b phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ sharpens the ramp, drives the snap
xmn_phase1_buf phase1_buf phase1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the split and the delay stage
xmp_phase1_buf phase1_buf phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the split and the delay stage

* Split phase1_buf
* Each pair is split at one node into a pass gate and an inverter of about the same delay, which a weak
* latch holds together, and each half then passes two more inverters. Every edge of either output is then
* made by one pull-down and one pull-up in turn, so the pair stays together when the NMOS to PMOS strength
* ratio moves over the corners. Split right at the output drivers, with heavier loads, the pair drifted 100 ps apart.
xmn_phase1_c phase1_c phase1_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the pass gate, equal delay
xmp_phase1_c phase1_c phase1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the pass gate, equal delay
xmn_pass_e phase1_pass vdd phase1_buf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter delay into the predriver
xmp_pass_e phase1_pass vss phase1_buf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one inverter delay into the predriver
xmn_latch_e_pass phase1_pass phase1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_e_pass phase1_pass phase1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_latch_e_c phase1_c phase1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_e_c phase1_c phase1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_pre_p1e pre_p1e phase1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ least pair skew over the corners
xmp_pre_p1e pre_p1e phase1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least pair skew over the corners
xmn_pre_p1eb pre_p1eb phase1_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ least pair skew over the corners
xmp_pre_p1eb pre_p1eb phase1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least pair skew over the corners

* Drive p1e and p1eb
xmn_p1e p1e pre_p1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two switches and 32 fF, 0.3 ns edges at ss_cold
xmp_p1e p1e pre_p1e vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ two switches and 32 fF, 0.3 ns edges at ss_cold
xmn_p1eb p1eb pre_p1eb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as p1e
xmp_p1eb p1eb pre_p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ same as p1e
xcap_p1e p1e vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, holds the light line against the switches' kicks
xcap_p1eb p1eb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, holds the light line against the switches' kicks

* Cancel the predriver kick
* A predriver edge reaches its own output through the driver's gate-drain capacitance before the driver
* turns, and took the outputs 40 mV to 50 mV beyond the rails. A MOS capacitor of the driver's size from
* the opposite predriver, which moves the other way at the same moment, cancels most of it.
xmn_cancel_p1e p1e pre_p1eb p1e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn_p1e
xmp_cancel_p1e p1e pre_p1eb p1e vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ as xmp_p1e
xmn_cancel_p1eb p1eb pre_p1e p1eb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn_p1eb
xmp_cancel_p1eb p1eb pre_p1e p1eb vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ as xmp_p1eb

* Delay the fall of p1 behind p1e
* p1 must rise within about 0.35 ns of p1e at ff_cold. The reference driver's pull-down, on p1, has to let go
* before the closing reset switches pull the stators and the reference below vss, or its oxide sees more than vdd.
xmn_delay1 delay1 phase1_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ p1 rises 0.3 ns after p1e at ff_cold
xmp_delay1 delay1 phase1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the p1e lead
xcap_delay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF beside the hold_x ramp gates, 2.8 ns lead at ff_cold as drawn
xmn_late1 late1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the split
xmp_late1 late1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the split

* Split late1
xmn_late1_b late1_b late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the pass gate, equal delay
xmp_late1_b late1_b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the pass gate, equal delay
xmn_pass_1 late1_pass vdd late1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter delay into the predriver
xmp_pass_1 late1_pass vss late1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one inverter delay into the predriver
xmn_latch_1_pass late1_pass late1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_1_pass late1_pass late1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_latch_1_b late1_b late1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_1_b late1_b late1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_pre_p1 pre_p1 late1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ least pair skew over the corners
xmp_pre_p1 pre_p1 late1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least pair skew over the corners
xmn_pre_p1b pre_p1b late1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ least pair skew over the corners
xmp_pre_p1b pre_p1b late1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least pair skew over the corners

* Drive p1 and p1b
xmn_p1 p1 pre_p1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches, driver and CMFB, 0.3 ns edges at ss_cold
xmp_p1 p1 pre_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ switches, driver and CMFB, 0.3 ns edges at ss_cold
xmn_p1b p1b pre_p1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as p1
xmp_p1b p1b pre_p1b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as p1
xcap_p1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, same as p1e
xcap_p1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, same as p1e
xmn_cancel_p1 p1 pre_p1b p1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmn_p1
xmp_cancel_p1 p1 pre_p1b p1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xmp_p1
xmn_cancel_p1b p1b pre_p1 p1b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmn_p1b
xmp_cancel_p1b p1b pre_p1 p1b vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xmp_p1b

* Gate phase 2 with clk, en and p1b
* phase2_b ramps down through the long NMOS once p1b has risen, which sets the p1 to p2 gap.
* It ramps up through the clock PMOS when clk rises, which sets the strobe lead.
xmn_phase2_clk phase2_b clk_b phase2_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, the long device limits the current
xmn_phase2_en phase2_stack1 en phase2_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, the long device limits the current
xmn_phase2_p1b phase2_stack2 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 um channel sets the gap ramp
xmp_phase2_clk phase2_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the strobe lead with the gate load
xmp_phase2_en phase2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold only
xmp_phase2_p1b phase2_b p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds phase2_b high until p1 falls
* Load phase2_b with PMOS gate capacitance rather than a MIM capacitor. The channel is inverted only below
* vdd - |Vtp|, so the load shrinks at the slow corners. The strobe lead then spreads 1.7 to 1 over the corners
* against 3.7 to 1 with a MIM capacitor.
xmp_phase2_load vdd phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=8.5 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ about 0.6 pF when inverted, centres the strobe lead as drawn

* Split drive2_b
xmn_phase2 phase2 phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ramp
xmp_phase2 phase2 phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load on the ramp
xmn_drive2_b drive2_b phase2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the split
xmp_drive2_b drive2_b phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the split
xmn_drive2 drive2 drive2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the pass gate, equal delay
xmp_drive2 drive2 drive2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the pass gate, equal delay
xmn_pass_2 drive2_pass vdd drive2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter delay into the predriver
xmp_pass_2 drive2_pass vss drive2_b vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one inverter delay into the predriver
xmn_latch_2_pass drive2_pass drive2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_2_pass drive2_pass drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_latch_2_b drive2 drive2_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without holding the split
xmp_latch_2_b drive2 drive2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligns without holding the split
xmn_pre_p2 pre_p2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ least pair skew over the corners
xmp_pre_p2 pre_p2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least pair skew over the corners
xmn_pre_p2b pre_p2b drive2_pass vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 20 % over pre_p2, p2b also drives the strobe gates
xmp_pre_p2b pre_p2b drive2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 20 % over pre_p2, p2b also drives the strobe gates

* Drive p2 and p2b
xmn_p2 p2 pre_p2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ switches and CMFB, 0.3 ns edges at ss_cold
xmp_p2 p2 pre_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ switches and CMFB, 0.3 ns edges at ss_cold
xmn_p2b p2b pre_p2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as p2
xmp_p2b p2b pre_p2b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as p2
xcap_p2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, same as p1e
xcap_p2b p2b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, same as p1e
xmn_cancel_p2 p2 pre_p2b p2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2
xmp_cancel_p2 p2 pre_p2b p2 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2
xmn_cancel_p2b p2b pre_p2 p2b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2b
xmp_cancel_p2b p2b pre_p2 p2b vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2b

* Gate phase 2 with range
* range is gated here, ahead of a copy of the p2 pair's split, latch, predrivers, drivers,
* cancel devices and line capacitors, so that p2x and p2xb keep the alignment of every other
* pair. A gate outside the generator would pass the two edges through unlike devices.
xmn_range_b range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the pin
xmp_range_b range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load on the pin
xmn_range_on range_on range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static level
xmp_range_on range_on range_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static level
* The stack is narrower than twice xmn_drive2_b. At 2 um each it switched early on the slow rise of
* phase2, and p2x rose 0.2 ns to 0.5 ns ahead of p2.
xmn_drive2x_b drive2x_b phase2 drive2x_stack vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ series pair, switches with xmn_drive2_b
xmn_drive2x_range drive2x_stack range_on vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ series pair, switches with xmn_drive2_b
xmp_drive2x_b drive2x_b phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xmp_drive2_b
xmp_drive2x_range drive2x_b range_on vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ holds drive2x_b high in the low range

* Split drive2x_b
xmn_drive2x drive2x drive2x_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn_drive2
xmp_drive2x drive2x drive2x_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xmp_drive2
xmn_pass_2x drive2x_pass vdd drive2x_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn_pass_2
xmp_pass_2x drive2x_pass vss drive2x_b vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xmp_pass_2
xmn_latch_2x_pass drive2x_pass drive2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmn_latch_2_pass
xmp_latch_2x_pass drive2x_pass drive2x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_latch_2_pass
xmn_latch_2x_b drive2x drive2x_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmn_latch_2_b
xmp_latch_2x_b drive2x drive2x_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_latch_2_b
xmn_pre_p2x pre_p2x drive2x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn_pre_p2
xmp_pre_p2x pre_p2x drive2x vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xmp_pre_p2
xmn_pre_p2xb pre_p2xb drive2x_pass vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as pre_p2b, the switches load clkb more than clk
xmp_pre_p2xb pre_p2xb drive2x_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ as pre_p2b, the switches load clkb more than clk

* Drive p2x and p2xb
xmn_p2x p2x pre_p2x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2
xmp_p2x p2x pre_p2x vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2
xmn_p2xb p2xb pre_p2xb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2b
xmp_p2xb p2xb pre_p2xb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2b
xcap_p2x p2x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, as p2
xcap_p2xb p2xb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, as p2b
xmn_cancel_p2x p2x pre_p2xb p2x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2x
xmp_cancel_p2x p2x pre_p2xb p2x vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2x
xmn_cancel_p2xb p2xb pre_p2x p2xb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2xb
xmp_cancel_p2xb p2xb pre_p2x p2xb vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2xb

* Time the hold_x pulse
* ramp is held at vss while delay1 is high and charges through the long PMOS from the start of
* p1, so done rises a fixed time into p1 and falls once delay1 has risen at its end. delay1
* rather than p1b drives the ramp, so the p1 pair's lines carry no extra load, and late1x is held
* low by delay1 before done falls. The snap device ends the slow crossing of the first inverter,
* and it hangs from ramp_pull, which delay1 cuts off, so it never fights the pull-down.
xmp_ramp_pull ramp_pull delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch only
xmp_ramp ramp vss ramp_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.1 uA at tt, the longest beside the clock inverter
xmp_ramp_snap ramp ramp_b ramp_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far stronger than the ramp device
xmn_ramp ramp delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties the ramp within a few ns
* The ramp capacitor is a PMOS gate, inverted only below vdd - |Vtp|. It loses its inversion
* charge near the trip point at the slow corners, which narrows the spread of the pulse.
xmp_ramp_cap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 130 fF inverted, 116 ns pulse at tt as drawn
xmn_ramp_b ramp_b ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ramp
xmp_ramp_b ramp_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load on the ramp
xmn_done done ramp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates of the late1x stage
xmp_done done ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives two gates of the late1x stage

* Gate late1 with range and done
* late1x is NOT(delay1 OR (done AND range_b)) and feeds a copy of the p1 pair's chain, so p1x
* and p1xb keep the alignment of every other pair. In the high range it follows late1. In the
* low range done ends p1x early in every p1, so hold_x opens while the reset switches still hold
* the islands. The delay1 device sits at vdd. With range_b's device there instead, the stack
* lost to the split's latch at ss_cold and p1x rose 1.8 ns after p1. In the NMOS stack range_b's
* device sits at late1x, so that done's edges in the high range move only the inner node.
xmn_late1x_delay late1x delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_late1
xmn_late1x_range late1x range_b late1x_nstack vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ series pair, twice xmn_late1x_delay
xmn_late1x_done late1x_nstack done vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ series pair, twice xmn_late1x_delay
xmp_late1x_delay late1x_stack delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ series pair, p1x within 0.22 ns of p1 at every corner
xmp_late1x_range late1x range_b late1x_stack vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ series pair, p1x within 0.22 ns of p1 at every corner
xmp_late1x_done late1x done late1x_stack vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ as xmp_late1x_range, the same rise in the low range

* Split late1x
xmn_late1x_b late1x_b late1x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn_late1_b
xmp_late1x_b late1x_b late1x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xmp_late1_b
xmn_pass_1x late1x_pass vdd late1x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn_pass_1
xmp_pass_1x late1x_pass vss late1x vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xmp_pass_1
xmn_latch_1x_pass late1x_pass late1x_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmn_latch_1_pass
xmp_latch_1x_pass late1x_pass late1x_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_latch_1_pass
xmn_latch_1x_b late1x_b late1x_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmn_latch_1_b
xmp_latch_1x_b late1x_b late1x_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_latch_1_b
xmn_pre_p1x pre_p1x late1x_pass vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ 8 % over pre_p1b, the pass half is the slower
xmp_pre_p1x pre_p1x late1x_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 8 % over pre_p1b, the pass half is the slower
xmn_pre_p1xb pre_p1xb late1x_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn_pre_p1b
xmp_pre_p1xb pre_p1xb late1x_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 5 % over pre_p1b, p1xb fell late on the rise of p1x

* Drive p1x and p1xb
xmn_p1x p1x pre_p1x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2x, two switches
xmp_p1x p1x pre_p1x vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2x, two switches
xmn_p1xb p1xb pre_p1xb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p2xb, two switches
xmp_p1xb p1xb pre_p1xb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p2xb, two switches
xcap_p1x p1x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, as p2x
xcap_p1xb p1xb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, as p2xb
xmn_cancel_p1x p1x pre_p1xb p1x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p1x
xmp_cancel_p1x p1x pre_p1xb p1x vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p1x
xmn_cancel_p1xb p1xb pre_p1x p1xb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmn_p1xb
xmp_cancel_p1xb p1xb pre_p1x p1xb vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmp_p1xb

* Gate the strobe
* p2e falls straight from the rising clock, ahead of p2 by the phase2_b ramp.
xmn_strobe_clk p2e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF, 0.4 ns fall at ss_cold
xmn_strobe_p2b p2e p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps p2e low outside p2
xmp_strobe_clk strobe_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 0.6 ns rise at ss_cold
xmp_strobe_p2b p2e p2b strobe_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 0.6 ns rise at ss_cold

.ends phase_generator
