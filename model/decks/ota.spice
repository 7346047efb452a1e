hosta-charge model parameters: OTA gain and bandwidth

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vvcm vcm 0 0.9
ven en 0 {vdd}

* open loop, closed at DC only, with the transfer-phase load
* vod offsets the feedback to hold a differential output for the swing gain.
* 1.8 pF a side stands for the converter input, C2 in series with the input
* node and the CMFB capacitors.
vod vod 0 0
xota inp inn outp outn cmfb vbcm ibias en vdd 0 ota
efbp fbp 0 vol='v(outp) - 0.5*v(vod)'
efbn fbn 0 vol='v(outn) + 0.5*v(vod)'
rfbp fbp inn 1e9 noisy=0
rfbn fbn inp 1e9 noisy=0
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1
ecm cmfb 0 vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcm)'
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

.nodeset v(vbcm)=0.8 v(xota.pbias)=0.6 v(xota.nbias)=0.65

.control
set wr_singlescale
set wr_vecnames

* input for each output level, full scale both ways
dc vod -@SWING@ @SWING@ @SWING@
wrdata ota_swing.txt v(outp) v(outn) v(inp) v(inn)

* small-signal gain at vod = 0
op
ac dec 20 1 1g
wrdata ota_gain.txt v(outp) v(outn)
.endc
.end
