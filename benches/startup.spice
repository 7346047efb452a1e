hosta-charge channel: start-up from power-up
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* Supply and references ramp from 0 over 10 us. The clock and enable follow
* the supply so that no input is driven above vdd while it rises.
vsupply vdd 0 pwl(0 0 10u {vdd})
vramp ramp 0 pwl(0 0 10u 1)
bvr vr_src 0 v = {vr} * v(ramp)
bvcm vcm_src 0 v = 0.9 * v(ramp)
ben en_src 0 v = v(vdd)
vclkunit clkunit 0 pulse(1 0 1u 1n 1n 999n 2u)
bclk clk_src 0 v = v(vdd) * v(clkunit)

* full-scale dC throughout
vdc dcff 0 200

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

* every node starts at 0 V
.tran 1n 80.1u 0 20n uic

.control
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let half = v(vdd)[length(v(vdd)) - 1] / 2

* One sample a cycle, at the first strobe fall after p2 has begun. A cycle
* whose strobe never falls gets an invalid sample (0 V, common mode 0 V).
echo "cycle vod_v vocm_v vcm_v" > startup_samples.txt
let cycle = 1
while cycle <= 40
  let tsample = -1
  let window = (2 * cycle - 1.5) * 1e-6
  let vodk = 0
  let vocmk = 0
  meas tran tsample when v(sample)=$&half fall=1 td=$&window
  if tsample > 0
    if tsample < (2 * cycle + 0.1) * 1e-6
      meas tran vodk find vod at=$&tsample
      meas tran vocmk find vocm at=$&tsample
    end
  end
  let vcmk = v(xbench.vcm)[length(v(xbench.vcm)) - 1]
  echo "$&cycle $&vodk $&vocmk $&vcmk" >> startup_samples.txt
  let cycle = cycle + 1
end
.endc
.end
