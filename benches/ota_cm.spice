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
set wr_singlescale
set wr_vecnames
save i(vhold_p) i(vhold_n)
set levels = ( 0.82 0.85 0.88 0.90 0.93 0.96 1.00 )
let index = 0

* sweep the input common mode
foreach label 0p82 0p85 0p88 0p90 0p93 0p96 1p00
  let index = index + 1
  set level = $levels[$&index]
  echo "ota_cm: input common mode $level V"
  alter vvicm dc=$level
  ac lin 1 1k 1k
  wrdata ota_cm_{$label}.txt i(vhold_p) i(vhold_n)
end
.endc

.end
