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
set levels = ( 0.82 0.85 0.88 0.90 0.93 0.96 1.00 )
set gm_list = ( )
set gain_list = ( )
let index = 0

foreach label 0p82 0p85 0p88 0p90 0p93 0p96 1p00
  let index = index + 1
  set level = $levels[$&index]
  echo "ota_cm: input common mode $level V"
  alter vvicm dc=$level
  op

  * sum the six input units a side
  let gm_p = 0
  let gm_n = 0
  foreach unit 0 1 2 3 4 5
    let gm_p = gm_p + @m.xdut.xinp{$unit}.msky130_fd_pr__nfet_01v8[gm]
    let gm_n = gm_n + @m.xdut.xinn{$unit}.msky130_fd_pr__nfet_01v8[gm]
  end
  let gm_us = 1e6*gm_p
  let gm_inn_us = 1e6*gm_n
  let tail_mv = 1e3*v(xdut.tail)
  echo "gm_{$label}_us = $&gm_us"
  echo "gm_inn_{$label}_us = $&gm_inn_us"
  echo "tail_{$label}_mv = $&tail_mv"
  set gm_list = ( $gm_list $&gm_us )
  if $level = 0.90
    set gm_centre = $&gm_us
  end

  ac lin 1 1 1
  let gain_db = db(v(outp) - v(outn))
  echo "gain_{$label}_db = $&gain_db"
  set gain_list = ( $gain_list $&gain_db )
end

echo "ota_cm: lowest gm and gain over the sweep"
compose gm_values values $gm_list
compose gain_values values $gain_list
let gm_ratio_min = vecmin(gm_values)/$gm_centre
let gain_min_db = vecmin(gain_values)
echo "gm_ratio_min = $&gm_ratio_min"
echo "gain_min_db = $&gain_min_db"
.endc

.end
