hosta-charge model parameters: OTA gain, bandwidth and swing curve

* rate, bias and range
.param period=2u ibias=10u range=0

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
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

* input for each output level over full scale both ways, for the cubic fit
* The cubic part of the input is a few microvolts, so the sweep converges
* to far below the header's tolerances.
option reltol=1e-7 vntol=1e-10 abstol=1e-15
dc vod -@SWING@ @SWING@ @STEP@
wrdata ota_swing.txt v(outp) v(outn) v(inp) v(inn)
option reltol=1e-4 vntol=1e-6 abstol=1e-12

* small-signal gain at vod = 0
op
ac dec 20 1 1g
wrdata ota_gain.txt v(outp) v(outn)
.endc
.end
