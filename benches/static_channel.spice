* Channel with its loops brought out

* Wired as charge_amplifier, except that the OTA inputs (inp, inn) are apart
* from the virtual grounds (vgp, vgn) and the OTA's cmfb pin (cmfb_amp) is
* apart from the CMFB block's output (cmfb_loop). A bench joins them through
* its probes. vbcm is brought out for the bench's DC path of the CMFB node.
.subckt static_channel vgp vgn inp inn cmfb_loop cmfb_amp vbcm mass outp outn clk en range ibias vcm
+ vr vdd vss

* phases
xphase clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vdd vss phase_generator
xclock_lines p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vss clock_lines

* amplifier and its common-mode loop
xota inp inn outp outn cmfb_amp vbcm ibias en vdd vss ota
xcmfb outp outn cmfb_loop vcm vbcm p1 p1b p2 p2b vdd vss sc_cmfb

* feedback and reference capacitors
xcaps vgp vgn c2p c2n c2xp c2xn ref vss cap_array

* switches
xreset_p outn vgp p1e p1eb vdd vss tg_switch
xreset_n outp vgn p1e p1eb vdd vss tg_switch
xhold_p vcm c2p p1 p1b vdd vss tg_switch
xhold_n vcm c2n p1 p1b vdd vss tg_switch
xtransfer_p outn c2p p2 p2b vdd vss tg_switch
xtransfer_n outp c2n p2 p2b vdd vss tg_switch
* In the low range hold_x closes only for the short p1x pulse at the start of p1, so the C2X
* outer plates float from its release, before p1e falls, to the next p1.
xhold_xp vcm c2xp p1x p1xb vdd vss tg_switch
xhold_xn vcm c2xn p1x p1xb vdd vss tg_switch
xtransfer_xp outn c2xp p2x p2xb vdd vss tg_switch
xtransfer_xn outp c2xn p2x p2xb vdd vss tg_switch

* excitation
xdrive_mass p1b mass vr vdd vss excitation_driver
xdrive_ref p1 ref vr vdd vss excitation_driver

* loads of the converter
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloads sample vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* estimated loads of the wires between blocks
cwire_vgp vgp vss 20f
cwire_vgn vgn vss 20f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_cmfb cmfb_amp vss 5f
cwire_vbcm vbcm vss 5f
cwire_c2p c2p vss 5f
cwire_c2n c2n vss 5f
cwire_c2xp c2xp vss 5f
cwire_c2xn c2xn vss 5f
cwire_ref ref vss 5f

.ends static_channel
