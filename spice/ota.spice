* Folded-cascode OTA

.subckt ota inp inn outp outn cmfb vbcm ibias en vdd vss

* invert en
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only, minimum size
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only, minimum size

* take the reference current
* The diode stays on while en is low, so the ibias pin keeps sinking its current below vdd.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit, 10 uA
xnb_pass nbias en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
xnb_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gates low when off

* mirror the tail, six units
xtail0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit, 10 uA, weak inversion, saturates at 0.1 V for vicm 0.82 V
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit
xtail5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit

* sense the inputs, six units a side
* The inp side folds into outn, so outp - outn follows inp - inn.
xinp0 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit, 5 uA, 12 um for gm/Id near weak inversion and low flicker
xinp1 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinp2 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinp3 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinp4 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinp5 fold_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn0 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn1 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn2 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn3 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn4 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit
xinn5 fold_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit

* derive the PMOS gate bias
xpb_feed pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit, 10 uA
xpb_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1.5 ad=6.264 as=6.264 pd=43.78 ps=43.78 ; 0.6 of a top unit, about 15 uA per top unit
xpb_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the gates high when off

* source the fold currents, three units a side
xtop_n0 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit, 15 uA, Vdsat 0.16 V at ss_hot
xtop_n1 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit
xtop_n2 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit
xtop_p0 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit
xtop_p1 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit
xtop_p2 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit

* fold into the outputs
xpcas_n0 outn pcasc fold_n vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit, 5 uA, Vdsat 0.1 V at ss_hot
xpcas_n1 outn pcasc fold_n vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xpcas_n2 outn pcasc fold_n vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xpcas_p0 outp pcasc fold_p vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xpcas_p1 outp pcasc fold_p vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xpcas_p2 outp pcasc fold_p vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit

* cascode the sinks
xncas_n0 outn ncasc sink_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit, 5 uA, long for gm*ro
xncas_n1 outn ncasc sink_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xncas_n2 outn ncasc sink_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xncas_p0 outp ncasc sink_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xncas_p1 outp ncasc sink_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xncas_p2 outp ncasc sink_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit

* sink the output currents under CMFB control
xsink_n0 sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit, 6 uA, long so that its gm adds little noise, 0.1 V above Vdsat at ss_hot
xsink_n1 sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit
xsink_n2 sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit
xsink_p0 sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit
xsink_p1 sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit
xsink_p2 sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit

* bias the PMOS cascodes
* The drop device runs at the edge of saturation, so the top Vsd tracks the Vdsat of the top units (0.18 V at ss_cold, 0.25 V at ss_hot).
xpc_drop pcasc_drop pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; sets the top Vsd at 10 uA
xpc_diode0 pcasc pcasc pcasc_drop vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit, copies the cascode Vsg
xpc_diode1 pcasc pcasc pcasc_drop vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xpc_feed pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit, 10 uA
xpc_off pcasc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the gate high when off

* bias the NMOS cascodes
xnc_feed ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1.5 ad=6.264 as=6.264 pd=43.78 ps=43.78 ; same as the bias diode, 10 uA
xnc_diode0 ncasc ncasc ncasc_drop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit, copies the cascode Vgs
xnc_diode1 ncasc ncasc ncasc_drop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xnc_drop ncasc_drop ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the sink Vds 0.1 V above its Vdsat at ss_hot
xnc_off ncasc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the gate low when off

* copy a half circuit for vbcm
* The copy holds one unit of each device and a diode-connected sink, so vbcm is the gate voltage at which a sink unit carries a top unit's current less a tail unit's current, as in the main circuit.
xrep_top rep_fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; top unit
xrep_pcas vbcm pcasc rep_fold vdd sky130_fd_pr__pfet_01v8 w=30 l=0.75 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode unit
xrep_inp rep_fold inp rep_tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit, puts the tail at the same Vds
xrep_inn rep_fold inn rep_tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input unit, keeps the inputs balanced
xrep_tail rep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror unit
xrep_ncas vbcm ncasc rep_sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit
xrep_sink rep_sink vbcm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sink unit

* load the outputs
* The reset and transfer loops are single-pole, so the noise they leave on the
* islands and outputs falls with the output capacitance, not with gm.
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 ; 3 pF, sets the sampled noise, 0.2 fF at 105 C
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 ; 3 pF, matches xload_p

.ends ota
