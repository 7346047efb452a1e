OTA input common-mode range

* feed the supplies
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en_source 0 {vdd}
ren en_source en 1k

* drive the inputs about vicm, differential for .ac
vvicm vicm 0 0.9
vin_p inp vicm dc 0 ac 0.5
vin_n inn vicm dc 0 ac -0.5

* hold the outputs at vcm through ammeters
* The pair's transconductance is then read at the ports as output current per input volt.
xdut inp inn outp outn vbcm vbcm ibias en vdd 0 ota
vhold_p outp 0 0.9
vhold_n outn 0 0.9

.control
set num_threads=1
set levels = ( 0.82 0.85 0.88 0.90 0.93 0.96 1.00 )
set gm_list = ( )
let index = 0

foreach label 0p82 0p85 0p88 0p90 0p93 0p96 1p00
  let index = index + 1
  set level = $levels[$&index]
  echo "ota_cm: input common mode $level V"
  alter vvicm dc=$level
  ac lin 1 1k 1k

  * The differential input is 1 V, so each side carries half of gm.
  let gm_us = 1e6*abs(i(vhold_p) - i(vhold_n))
  echo "gm_{$label}_us = $&gm_us"
  set gm_list = ( $gm_list $&gm_us )
  if $level = 0.90
    set gm_centre = $&gm_us
  end
end

echo "ota_cm: lowest gm over the sweep"
compose gm_values values $gm_list
let gm_ratio_min = vecmin(gm_values)/$gm_centre
echo "gm_ratio_min = $&gm_ratio_min"
.endc

.end
