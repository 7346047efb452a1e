* hosta-charge channel

.subckt charge_amplifier stp stn mass outp outn sample clk en range ibias vcm vr vdd vss

* phases
xphase clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vdd vss phase_generator
xclock_lines p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vss clock_lines

* amplifier and its common-mode loop
xota stp stn outp outn cmfb vbcm ibias en vdd vss ota
xcmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdd vss sc_cmfb

* feedback and reference capacitors
xcaps stp stn c2p c2n c2xp c2xn ref vss cap_array

* reset of the virtual grounds, early phase so the inputs freeze first
xreset_p outn stp p1e p1eb vdd vss tg_switch
xreset_n outp stn p1e p1eb vdd vss tg_switch

* outer plates of C2: vcm in p1, output in p2
xhold_p vcm c2p p1 p1b vdd vss tg_switch
xhold_n vcm c2n p1 p1b vdd vss tg_switch
xtransfer_p outn c2p p2 p2b vdd vss tg_switch
xtransfer_n outp c2n p2 p2b vdd vss tg_switch

* outer plates of C2X: vcm in p1, output in p2 of the high range
* In the low range p1x is a short pulse at the start of every p1 and p2x stays low, so c2xp and
* c2xn are reset to vcm while the reset switches hold the islands and float from the fall of
* p1x to the next p1.
xhold_xp vcm c2xp p1x p1xb vdd vss tg_switch
xhold_xn vcm c2xn p1x p1xb vdd vss tg_switch
xtransfer_xp outn c2xp p2x p2xb vdd vss tg_switch
xtransfer_xn outp c2xn p2x p2xb vdd vss tg_switch

* excitation: both drives move only inside the gaps
xdrive_mass p1b mass vr vdd vss excitation_driver
xdrive_ref p1 ref vr vdd vss excitation_driver

* estimated loads of the wires between blocks
cwire_stp stp vss 20f
cwire_stn stn vss 20f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_cmfb cmfb vss 5f
cwire_vbcm vbcm vss 5f
cwire_c2p c2p vss 5f
cwire_c2n c2n vss 5f
cwire_c2xp c2xp vss 5f
cwire_c2xn c2xn vss 5f
cwire_ref ref vss 5f

.ends charge_amplifier

* Estimated loads of the clock lines
* Each line's length is taken from the channel's floorplan at 0.15 fF/um of met2, with its vias
* and drops. The switch row is 260 um long and the phase generator sits at its end.
.subckt clock_lines p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb sample vss
cline_p1 p1 vss 65f $ 420 um: the switch row, the CMFB and the reference driver
cline_p1b p1b vss 65f $ 420 um: the switch row, the CMFB and the mass driver
cline_p1x p1x vss 45f $ 280 um: the switch row only
cline_p1xb p1xb vss 45f $ 280 um: the switch row only
cline_p1e p1e vss 40f $ 250 um: across the macro to the reset switches
cline_p1eb p1eb vss 40f $ 250 um: across the macro to the reset switches
cline_p2 p2 vss 55f $ 360 um: the switch row and the CMFB
cline_p2b p2b vss 55f $ 360 um: the switch row and the CMFB
cline_p2x p2x vss 45f $ 280 um: the switch row only
cline_p2xb p2xb vss 45f $ 280 um: the switch row only
cline_sample sample vss 10f $ 60 um: from the generator to the macro edge
.ends clock_lines
