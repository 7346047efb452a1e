* hosta-charge channel

.subckt charge_amplifier stp stn mass outp outn sample clk en ibias vcm vr vdd vss

* phases
xphase clk en p1 p1b p1e p1eb p2 p2b sample vdd vss phase_generator

* amplifier and its common-mode loop
xota stp stn outp outn cmfb vbcm ibias en vdd vss ota
xcmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdd vss sc_cmfb

* feedback and reference capacitors
xcaps stp stn c2p c2n ref vss cap_array

* reset of the virtual grounds, early phase so the inputs freeze first
xreset_p outn stp p1e p1eb vdd vss tg_switch
xreset_n outp stn p1e p1eb vdd vss tg_switch

* outer plates of C2: vcm in p1, output in p2
xhold_p vcm c2p p1 p1b vdd vss tg_switch
xhold_n vcm c2n p1 p1b vdd vss tg_switch
xtransfer_p outn c2p p2 p2b vdd vss tg_switch
xtransfer_n outp c2n p2 p2b vdd vss tg_switch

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
cwire_ref ref vss 5f

.ends charge_amplifier
