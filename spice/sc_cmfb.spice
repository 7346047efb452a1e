* Switched-capacitor CMFB

.subckt sc_cmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdd vss

* sense the outputs
xcc_p outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, with Cs 2.5 times the 157 fF sink gate load on cmfb
xcc_n outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, matches xcc_p

* hold the refresh charge
xcs_p csp_out csp_cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, equal to Cc so the error halves each cycle
xcs_n csn_out csn_cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, matches xcs_p

* refresh Cs between vcm and vbcm in p1
* Each transmission gate reaches 260 kOhm near 0.9 V at ss_cold, which is 30 ns with a cap-high Cs.
xs1_p_vcm_n csp_out p1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; R*C below 50 ns at ss_cold
xs1_p_vcm_p csp_out p1b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for the weaker PMOS
xs1_p_vb_n csp_cmfb p1 vbcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs1_p_vb_p csp_cmfb p1b vbcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p
xs1_n_vcm_n csn_out p1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs1_n_vcm_p csn_out p1b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p
xs1_n_vb_n csn_cmfb p1 vbcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs1_n_vb_p csn_cmfb p1b vbcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p

* place Cs beside Cc in p2
xs2_p_out_n csp_out p2 outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs2_p_out_p csp_out p2b outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p
xs2_p_cm_n csp_cmfb p2 cmfb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs2_p_cm_p csp_cmfb p2b cmfb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p
xs2_n_out_n csn_out p2 outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs2_n_out_p csn_out p2b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p
xs2_n_cm_n csn_cmfb p2 cmfb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xs1_p_vcm_n
xs2_n_cm_p csn_cmfb p2b cmfb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as xs1_p_vcm_p

.ends sc_cmfb
