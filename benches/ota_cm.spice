OTA input common-mode range

* feed the supplies and references
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
ven en_source 0 {vdd}
ren en_source en 1k
vvicm vicm 0 0.9

* load the OTA with the converter input
xdut inp inn outp outn cmfb vbcm ibias en vdd 0 ota
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211

* close the differential loop at DC only
* Each input follows the opposite output, shifted so that the input common mode sits at vicm while the outputs stay at vcm.
efb_p fb_p 0 vol='v(outp) - v(vcm) + v(vicm)'
efb_n fb_n 0 vol='v(outn) - v(vcm) + v(vicm)'
rfb_p fb_p inn 1e9 noisy=0
rfb_n fb_n inp 1e9 noisy=0
vac_p ac_p 0 dc 0 ac 0.5
vac_n ac_n 0 dc 0 ac -0.5
cac_p ac_p inp 1
cac_n ac_n inn 1

* hold the output common mode at vcm
ecm cmfb 0 vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcm)'

.control
set num_threads=1

echo "ota_cm: input common mode 0.82 V"
alter vvicm dc=0.82
op
let gm_0p82_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p82_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p82_mv = 1e3*v(xdut.tail)
echo "gm_0p82_us = $&gm_0p82_us"
echo "gm_inn_0p82_us = $&gm_inn_0p82_us"
echo "tail_0p82_mv = $&tail_0p82_mv"
set gm_0p82 = $&gm_0p82_us
ac lin 1 1 1
let gain_0p82_db = db(v(outp) - v(outn))
echo "gain_0p82_db = $&gain_0p82_db"
set gain_0p82 = $&gain_0p82_db

echo "ota_cm: input common mode 0.85 V"
alter vvicm dc=0.85
op
let gm_0p85_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p85_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p85_mv = 1e3*v(xdut.tail)
echo "gm_0p85_us = $&gm_0p85_us"
echo "gm_inn_0p85_us = $&gm_inn_0p85_us"
echo "tail_0p85_mv = $&tail_0p85_mv"
set gm_0p85 = $&gm_0p85_us
ac lin 1 1 1
let gain_0p85_db = db(v(outp) - v(outn))
echo "gain_0p85_db = $&gain_0p85_db"
set gain_0p85 = $&gain_0p85_db

echo "ota_cm: input common mode 0.88 V"
alter vvicm dc=0.88
op
let gm_0p88_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p88_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p88_mv = 1e3*v(xdut.tail)
echo "gm_0p88_us = $&gm_0p88_us"
echo "gm_inn_0p88_us = $&gm_inn_0p88_us"
echo "tail_0p88_mv = $&tail_0p88_mv"
set gm_0p88 = $&gm_0p88_us
ac lin 1 1 1
let gain_0p88_db = db(v(outp) - v(outn))
echo "gain_0p88_db = $&gain_0p88_db"
set gain_0p88 = $&gain_0p88_db

echo "ota_cm: input common mode 0.90 V"
alter vvicm dc=0.90
op
let gm_0p90_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p90_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p90_mv = 1e3*v(xdut.tail)
echo "gm_0p90_us = $&gm_0p90_us"
echo "gm_inn_0p90_us = $&gm_inn_0p90_us"
echo "tail_0p90_mv = $&tail_0p90_mv"
set gm_0p90 = $&gm_0p90_us
ac lin 1 1 1
let gain_0p90_db = db(v(outp) - v(outn))
echo "gain_0p90_db = $&gain_0p90_db"
set gain_0p90 = $&gain_0p90_db

echo "ota_cm: input common mode 0.93 V"
alter vvicm dc=0.93
op
let gm_0p93_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p93_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p93_mv = 1e3*v(xdut.tail)
echo "gm_0p93_us = $&gm_0p93_us"
echo "gm_inn_0p93_us = $&gm_inn_0p93_us"
echo "tail_0p93_mv = $&tail_0p93_mv"
set gm_0p93 = $&gm_0p93_us
ac lin 1 1 1
let gain_0p93_db = db(v(outp) - v(outn))
echo "gain_0p93_db = $&gain_0p93_db"
set gain_0p93 = $&gain_0p93_db

echo "ota_cm: input common mode 0.96 V"
alter vvicm dc=0.96
op
let gm_0p96_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_0p96_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_0p96_mv = 1e3*v(xdut.tail)
echo "gm_0p96_us = $&gm_0p96_us"
echo "gm_inn_0p96_us = $&gm_inn_0p96_us"
echo "tail_0p96_mv = $&tail_0p96_mv"
set gm_0p96 = $&gm_0p96_us
ac lin 1 1 1
let gain_0p96_db = db(v(outp) - v(outn))
echo "gain_0p96_db = $&gain_0p96_db"
set gain_0p96 = $&gain_0p96_db

echo "ota_cm: input common mode 1.00 V"
alter vvicm dc=1.00
op
let gm_1p00_us = 1e6*(@m.xdut.xinp0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinp5.msky130_fd_pr__nfet_01v8[gm])
let gm_inn_1p00_us = 1e6*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn4.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xinn5.msky130_fd_pr__nfet_01v8[gm])
let tail_1p00_mv = 1e3*v(xdut.tail)
echo "gm_1p00_us = $&gm_1p00_us"
echo "gm_inn_1p00_us = $&gm_inn_1p00_us"
echo "tail_1p00_mv = $&tail_1p00_mv"
set gm_1p00 = $&gm_1p00_us
ac lin 1 1 1
let gain_1p00_db = db(v(outp) - v(outn))
echo "gain_1p00_db = $&gain_1p00_db"
set gain_1p00 = $&gain_1p00_db

echo "ota_cm: lowest gm and gain over the sweep"
compose gm_values values $gm_0p82 $gm_0p85 $gm_0p88 $gm_0p90 $gm_0p93 $gm_0p96 $gm_1p00
compose gain_values values $gain_0p82 $gain_0p85 $gain_0p88 $gain_0p90 $gain_0p93 $gain_0p96 $gain_1p00
let gm_ratio_min = vecmin(gm_values)/$gm_0p90
let gain_min_db = vecmin(gain_values)
echo "gm_ratio_min = $&gm_ratio_min"
echo "gain_min_db = $&gain_min_db"
.endc

.end
