OTA open-loop gain, bandwidth, supply current and loop margins

* feed the supplies and references
vsupply vdd 0 {vdd}
ibias_a vdd ibias_a 10u
ibias_t vdd ibias_t 10u
ibias_r vdd ibias_r 10u
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
ven en_source 0 {vdd}
ren en_source en 1k

* hold the phases static
* The transfer loop sees p2 closed and the reset loop sees p1 closed.
vp_on p_on_source 0 {vdd}
rp_on p_on_source p_on 50
vp_off p_off_source 0 0
rp_off p_off_source p_off 50

* load the open-loop OTA with 1.8 pF a side
* The inputs follow the opposite outputs at DC only, so the input common mode sits at vcm.
* vod offsets that feedback to hold a differential output for the swing gain.
vod vod 0 0
vsense_a vdd vdd_a 0
xa inp_a inn_a outp_a outn_a cmfb_a vbcm_a ibias_a en vdd_a 0 ota
efb_ap fb_ap 0 vol='v(outp_a) - 0.5*v(vod)'
efb_an fb_an 0 vol='v(outn_a) + 0.5*v(vod)'
rfb_ap fb_ap inn_a 1e9 noisy=0
rfb_an fb_an inp_a 1e9 noisy=0
vac_p ac_p 0 dc 0 ac 0.5
vac_n ac_n 0 dc 0 ac -0.5
cac_p ac_p inp_a 1
cac_n ac_n inn_a 1
ecm_a cmfb_a 0 vol='v(vbcm_a) + 0.5*(v(outp_a) + v(outn_a)) - v(vcm)'
xload_ap outp_a 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xload_an outn_a 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* build the transfer-phase loop
* C2 reaches the outputs through 500 ohm, the largest on-resistance allowed for the plate switches.
* Each input node carries the sensor plate, the reference and the stator parasitic.
* Probes: vprobe_t and iprobe_t break the differential loop at the OTA inputs, vprobe_cm and iprobe_cm the CMFB loop at the sink gates.
xt gate_tp gate_tn outp_t outn_t cmfb_gate_t vbcm_t ibias_t en vdd 0 ota
xtc outp_t outn_t cmfb_t vcm vbcm_t p_off p_on p_on p_off vdd 0 sc_cmfb
vprobe_tp gate_tp vg_tp dc 0 ac 0
vprobe_tn gate_tn vg_tn dc 0 ac 0
iprobe_tp 0 vg_tp dc 0 ac 0
iprobe_tn 0 vg_tn dc 0 ac 0
vprobe_cm cmfb_gate_t cmfb_t dc 0 ac 0
iprobe_cm 0 cmfb_t dc 0 ac 0
rsw_tp outp_t plate_tp 500
rsw_tn outn_t plate_tn 500
xc2_tp plate_tp vg_tn sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xc2_tn plate_tn vg_tp sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xref_tp vg_tp 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
xref_tn vg_tn 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
csensor_tp vg_tp 0 1p
csensor_tn vg_tn 0 1p
cstator_tp vg_tp 0 1p
cstator_tn vg_tn 0 1p
xload_tp outp_t 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
xload_tn outn_t 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211

* give the capacitor-only nodes a DC path
* These paths act far below the loop frequencies.
efb_tp fb_tp 0 vol='v(outp_t)'
efb_tn fb_tn 0 vol='v(outn_t)'
rdc_tp fb_tn vg_tp 1e9 noisy=0
rdc_tn fb_tp vg_tn 1e9 noisy=0
ecm_t cm_dc_t 0 vol='v(vbcm_t) + 0.5*(v(outp_t) + v(outn_t)) - v(vcm)'
rdc_cm_t cm_dc_t cmfb_t 1e9 noisy=0

* build the reset-phase loop
* Each output reaches the opposite input through 500 ohm, and C2 goes to vcm.
xr gate_rp gate_rn outp_r outn_r cmfb_gate_r vbcm_r ibias_r en vdd 0 ota
xrc outp_r outn_r cmfb_r vcm vbcm_r p_on p_off p_off p_on vdd 0 sc_cmfb
vprobe_rp gate_rp vg_rp dc 0 ac 0
vprobe_rn gate_rn vg_rn dc 0 ac 0
iprobe_rp 0 vg_rp dc 0 ac 0
iprobe_rn 0 vg_rn dc 0 ac 0
vprobe_rcm cmfb_gate_r cmfb_r dc 0 ac 0
iprobe_rcm 0 cmfb_r dc 0 ac 0
rsw_rp outp_r vg_rn 500
rsw_rn outn_r vg_rp 500
xc2_rp vg_rp vcm sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xc2_rn vg_rn vcm sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xref_rp vg_rp 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
xref_rn vg_rn 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
csensor_rp vg_rp 0 1p
csensor_rn vg_rn 0 1p
cstator_rp vg_rp 0 1p
cstator_rn vg_rn 0 1p
xload_rp outp_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
xload_rn outn_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
ecm_r cm_dc_r 0 vol='v(vbcm_r) + 0.5*(v(outp_r) + v(outn_r)) - v(vcm)'
rdc_cm_r cm_dc_r cmfb_r 1e9 noisy=0

* measure the CMFB switch resistance
* Both phases are closed. Each path crosses two equal transmission gates in series, and the two sides are in parallel.
xs out_s out_s cmfb_s vcm_s vbcm_s p_on p_off p_on p_off vdd 0 sc_cmfb
vsw_level vcm_s 0 0.9
vsw_out out_s vcm_s 1m
vsw_cmfb cmfb_s vbcm_s 1m
evb vbcm_s 0 vol='v(vcm_s)'

* measure Cs at the ports: p1 closed, the two Cs in parallel between vcm and vbcm
xcs out_c out_c cmfb_c vcm_c vbcm_c p_on p_off p_off p_on vdd 0 sc_cmfb
vcs_out out_c 0 0.9
vcs_cmfb cmfb_c 0 0.8
vcs_vcm vcm_c 0 dc 0.9 ac 1
vcs_vbcm vbcm_c 0 0.8

* start the Newton iterations near the bias point
* Without these the operating point needs gmin stepping at every analysis.
.nodeset v(vbcm_a)=0.8 v(xa.pbias)=0.6 v(xa.nbias)=0.65
.nodeset v(vbcm_t)=0.8 v(xt.pbias)=0.6 v(xt.nbias)=0.65
.nodeset v(vbcm_r)=0.8 v(xr.pbias)=0.6 v(xr.nbias)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vcs_vbcm) i(vsense_a) v(outp_a) v(outn_a) i(vsw_out) i(vsw_cmfb)
save v(vg_tp) v(vg_tn) v(gate_tp) v(gate_tn) v(cmfb_t) v(cmfb_gate_t)
save v(vg_rp) v(vg_rn) v(gate_rp) v(gate_rn) v(cmfb_r) v(cmfb_gate_r)
save i(vprobe_tp) i(vprobe_tn) i(vprobe_rp) i(vprobe_rn) i(vprobe_cm) i(vprobe_rcm)

* Cs first, while only the open-loop copy is excited
echo "ota_ac: CMFB sampling capacitor"
ac lin 1 1meg 1meg
wrdata ota_ac_cs.txt i(vcs_vbcm)

echo "ota_ac: open loop at vod = 0"
op
wrdata ota_ac_supply.txt i(vsense_a)
ac dec 20 1 1g
wrdata ota_ac_open.txt v(outp_a) v(outn_a)

echo "ota_ac: open loop at vod = +0.55 V and -0.55 V"
alter vod dc=0.55
ac lin 1 1 1
wrdata ota_ac_swing_pos.txt v(outp_a) v(outn_a)
alter vod dc=-0.55
ac lin 1 1 1
wrdata ota_ac_swing_neg.txt v(outp_a) v(outn_a)
alter vod dc=0

echo "ota_ac: loops, voltage injection"
alter @vprobe_tp[acmag]=1
alter @vprobe_tn[acmag]=1
alter @vprobe_tn[acphase]=180
alter @vprobe_rp[acmag]=1
alter @vprobe_rn[acmag]=1
alter @vprobe_rn[acphase]=180
alter @vprobe_cm[acmag]=1
alter @vprobe_rcm[acmag]=1
ac dec 40 1k 1g
wrdata ota_ac_voltage.txt v(vg_tp) v(vg_tn) v(gate_tp) v(gate_tn) v(vg_rp) v(vg_rn) v(gate_rp) v(gate_rn) v(cmfb_t) v(cmfb_gate_t) v(cmfb_r) v(cmfb_gate_r)

echo "ota_ac: loops, current injection"
alter @vprobe_tp[acmag]=0
alter @vprobe_tn[acmag]=0
alter @vprobe_rp[acmag]=0
alter @vprobe_rn[acmag]=0
alter @vprobe_cm[acmag]=0
alter @vprobe_rcm[acmag]=0
alter @iprobe_tp[acmag]=1
alter @iprobe_tn[acmag]=1
alter @iprobe_tn[acphase]=180
alter @iprobe_rp[acmag]=1
alter @iprobe_rn[acmag]=1
alter @iprobe_rn[acphase]=180
alter @iprobe_cm[acmag]=1
alter @iprobe_rcm[acmag]=1
ac dec 40 1k 1g
wrdata ota_ac_current.txt i(vprobe_tp) i(vprobe_tn) i(vprobe_rp) i(vprobe_rn) i(vprobe_cm) i(vprobe_rcm)

echo "ota_ac: CMFB switch resistance from 0.55 V to 1.25 V"
dc vsw_level 0.55 1.25 0.01
wrdata ota_ac_switch.txt i(vsw_out) i(vsw_cmfb)

echo "ota_ac: supply current with en low"
alter ven dc=0
op
wrdata ota_ac_supply_off.txt i(vsense_a)
.endc

.end
