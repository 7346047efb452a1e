hosta-charge channel: sensitivity, power and excitation edges
.include ../spice/charge_amplifier.spice
.include mems_sensor.spice
.include fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vvr vr_src 0 {vr}
vvcm vcm_src 0 0.9
ven en_src 0 {vdd}

* clock high for p1 first, 500 kHz
vclk clk_src 0 pulse({vdd} 0 1u 1n 1n 999n 2u)

* dC of +200 fF for four cycles, then -200 fF from 100 ns into the fifth p1
vdc dcff 0 pwl(0 200 8.1u 200 8.101u -200)

xbench clk_src en_src vr_src vcm_src dcff outp outn sample mass stp stn vdd 0 bench_fixture

.include channel_start.spice
.tran 1n 16.1u 0 20n

.control
run
let vod = v(outp) - v(outn)
let vic = (v(stp) + v(stn)) / 2
let half = v(vdd)[0] / 2
let vrv = v(xbench.vr)[length(v(xbench.vr)) - 1]

* samples at the strobe's falling edge
meas tran tsample4 when v(sample)=$&half fall=4
meas tran tsample8 when v(sample)=$&half fall=8
meas tran vod4 find vod at=$&tsample4
meas tran vod8 find vod at=$&tsample8
echo "dc_ff vod_v" > channel_samples.txt
echo "200 $&vod4" >> channel_samples.txt
echo "-200 $&vod8" >> channel_samples.txt

* supply power over the last cycle
meas tran idd avg i(vsupply) from=14u to=16u
meas tran ivr avg i(vvr) from=14u to=16u
let vddv = v(vdd)[0]
echo "volts current_a" > channel_supply.txt
echo "$&vddv $&idd" >> channel_supply.txt
echo "$&vrv $&ivr" >> channel_supply.txt

* largest gate-oxide voltage over the last cycle, every switch and both drivers
* The node pairs are those of the switch_ron and driver testbenches.
let window = (time ge 14u) * (time le 16u)
let supply = v(vdd)
let vr = v(xbench.vr)
let a_reset_p = v(outn)
let b_reset_p = v(stp)
let clk_reset_p = v(xbench.xdut.p1e)
let clkb_reset_p = v(xbench.xdut.p1eb)
let a_reset_n = v(outp)
let b_reset_n = v(stn)
let clk_reset_n = v(xbench.xdut.p1e)
let clkb_reset_n = v(xbench.xdut.p1eb)
let a_hold_p = v(xbench.vcm)
let b_hold_p = v(xbench.xdut.c2p)
let clk_hold_p = v(xbench.xdut.p1)
let clkb_hold_p = v(xbench.xdut.p1b)
let a_hold_n = v(xbench.vcm)
let b_hold_n = v(xbench.xdut.c2n)
let clk_hold_n = v(xbench.xdut.p1)
let clkb_hold_n = v(xbench.xdut.p1b)
let a_transfer_p = v(outn)
let b_transfer_p = v(xbench.xdut.c2p)
let clk_transfer_p = v(xbench.xdut.p2)
let clkb_transfer_p = v(xbench.xdut.p2b)
let a_transfer_n = v(outp)
let b_transfer_n = v(xbench.xdut.c2n)
let clk_transfer_n = v(xbench.xdut.p2)
let clkb_transfer_n = v(xbench.xdut.p2b)
let in_mass = v(xbench.xdut.p1b)
let out_mass = v(mass)
let in_ref = v(xbench.xdut.p1)
let out_ref = v(xbench.xdut.ref)
echo "oxide_v vdd_v" > channel_oxide.txt
foreach name reset_p reset_n hold_p hold_n transfer_p transfer_n
  let a = a_$name
  let b = b_$name
  let clk = clk_$name
  let clkb = clkb_$name
  let gate = v(xbench.xdut.x{$name}.gate)
  let top = v(xbench.xdut.x{$name}.top)
  let bottom = v(xbench.xdut.x{$name}.bottom)
  let lift = v(xbench.xdut.x{$name}.lift)
  let release = v(xbench.xdut.x{$name}.release)
  let pump_a = v(xbench.xdut.x{$name}.pump_a)
  let pump_b = v(xbench.xdut.x{$name}.pump_b)
  let stress = abs(gate - a)
  let stress = max(stress, abs(gate - b))
  let stress = max(stress, abs(gate - bottom))
  let stress = max(stress, abs(gate - lift))
  let stress = max(stress, abs(gate - supply))
  let stress = max(stress, abs(lift - top))
  let stress = max(stress, abs(clkb - a))
  let stress = max(stress, abs(clkb - b))
  let stress = max(stress, abs(clkb - bottom))
  let stress = max(stress, abs(clkb - release))
  let stress = max(stress, abs(clkb))
  let stress = max(stress, abs(clk - b))
  let stress = max(stress, abs(clk - lift))
  let stress = max(stress, abs(clk - bottom))
  let stress = max(stress, abs(clk - release))
  let stress = max(stress, abs(clk - supply))
  let stress = max(stress, abs(supply - release))
  let stress = max(stress, abs(pump_a - supply))
  let stress = max(stress, abs(pump_a - top))
  let stress = max(stress, abs(pump_a - pump_b))
  let stress = max(stress, abs(pump_b - supply))
  let oxide = vecmax(window * stress)
  echo "$&oxide $&vddv" >> channel_oxide.txt
end
foreach name mass ref
  let in = in_$name
  let out = out_$name
  let inb = v(xbench.xdut.xdrive_{$name}.inb)
  let down = v(xbench.xdut.xdrive_{$name}.down)
  let down_mid = v(xbench.xdut.xdrive_{$name}.down_mid)
  let up = v(xbench.xdut.xdrive_{$name}.up)
  let up_mid = v(xbench.xdut.xdrive_{$name}.up_mid)
  let upb = v(xbench.xdut.xdrive_{$name}.upb)
  let up_delay = v(xbench.xdut.xdrive_{$name}.up_delay)
  let up_seen = v(xbench.xdut.xdrive_{$name}.up_seen)
  let down_delay = v(xbench.xdut.xdrive_{$name}.down_delay)
  let down_seen = v(xbench.xdut.xdrive_{$name}.down_seen)
  let gate = v(xbench.xdut.xdrive_{$name}.gate)
  let top = v(xbench.xdut.xdrive_{$name}.top)
  let lift = v(xbench.xdut.xdrive_{$name}.lift)
  let release = v(xbench.xdut.xdrive_{$name}.release)
  let pump_a = v(xbench.xdut.xdrive_{$name}.pump_a)
  let pump_b = v(xbench.xdut.xdrive_{$name}.pump_b)
  let stress = abs(in - inb)
  let stress = max(stress, abs(in))
  let stress = max(stress, abs(in - supply))
  let stress = max(stress, abs(in - down))
  let stress = max(stress, abs(in - down_mid))
  let stress = max(stress, abs(up_seen - down))
  let stress = max(stress, abs(up_seen))
  let stress = max(stress, abs(up_seen - down_mid))
  let stress = max(stress, abs(inb - up))
  let stress = max(stress, abs(inb))
  let stress = max(stress, abs(inb - up_mid))
  let stress = max(stress, abs(inb - supply))
  let stress = max(stress, abs(down_seen - up))
  let stress = max(stress, abs(down_seen))
  let stress = max(stress, abs(down_seen - up_mid))
  let stress = max(stress, abs(up - upb))
  let stress = max(stress, abs(up))
  let stress = max(stress, abs(up - supply))
  let stress = max(stress, abs(up - up_delay))
  let stress = max(stress, abs(up - lift))
  let stress = max(stress, abs(up - out))
  let stress = max(stress, abs(up - release))
  let stress = max(stress, abs(up_delay - up_seen))
  let stress = max(stress, abs(up_delay))
  let stress = max(stress, abs(up_delay - supply))
  let stress = max(stress, abs(down - down_delay))
  let stress = max(stress, abs(down))
  let stress = max(stress, abs(down - supply))
  let stress = max(stress, abs(down - out))
  let stress = max(stress, abs(down_delay - down_seen))
  let stress = max(stress, abs(down_delay))
  let stress = max(stress, abs(down_delay - supply))
  let stress = max(stress, abs(gate - vr))
  let stress = max(stress, abs(gate - out))
  let stress = max(stress, abs(gate - lift))
  let stress = max(stress, abs(supply - gate))
  let stress = max(stress, abs(supply - release))
  let stress = max(stress, abs(supply - pump_a))
  let stress = max(stress, abs(supply - pump_b))
  let stress = max(stress, abs(pump_b - pump_a))
  let stress = max(stress, abs(pump_a - top))
  let stress = max(stress, abs(lift - top))
  let stress = max(stress, abs(upb - release))
  let stress = max(stress, abs(upb))
  let oxide = vecmax(window * stress)
  echo "$&oxide $&vddv" >> channel_oxide.txt
end

* excitation edges after p1 falls in the last cycle
let low = 0.1 * vrv
let high = 0.9 * vrv
let mid = 0.5 * vrv
meas tran tp1fall when v(xbench.xdut.p1)=$&half fall=1 td=12.5u
meas tran tp1efall when v(xbench.xdut.p1e)=$&half fall=1 td=12.5u
meas tran tp2rise when v(xbench.xdut.p2)=$&half rise=1 td=12.5u
meas tran tp2fall when v(xbench.xdut.p2)=$&half fall=1 td=12.5u
meas tran tsamplefall when v(sample)=$&half fall=1 td=12.5u
meas tran mass_rise trig v(mass) val=$&low rise=1 td=12.5u targ v(mass) val=$&high rise=1 td=12.5u
meas tran ref_fall trig v(xbench.xdut.ref) val=$&high fall=1 td=12.5u targ v(xbench.xdut.ref) val=$&low fall=1 td=12.5u
meas tran tmass when v(mass)=$&mid rise=1 td=12.5u
meas tran tref when v(xbench.xdut.ref)=$&mid fall=1 td=12.5u
let tcheck = tp1fall + 200n
let tfinal = tp2fall - 2n
meas tran mass_check find v(mass) at=$&tcheck
meas tran mass_final find v(mass) at=$&tfinal
meas tran ref_check find v(xbench.xdut.ref) at=$&tcheck
meas tran ref_final find v(xbench.xdut.ref) at=$&tfinal
let tstart = tp1efall - 1n
let tstop = tp2rise + 100n
meas tran vic_before find vic at=$&tstart
meas tran vic_high max vic from=$&tstart to=$&tstop
meas tran vic_low min vic from=$&tstart to=$&tstop

let mass_rise_ns = mass_rise * 1e9
let ref_fall_ns = ref_fall * 1e9
let edge_skew_ns = (tmass - tref) * 1e9
let mass_err_uv = abs(mass_check - mass_final) * 1e6
let ref_err_uv = abs(ref_check - ref_final) * 1e6
let drive_err_uv = max(mass_err_uv, ref_err_uv)
let vicm_excursion_mv = max(abs(vic_high - vic_before), abs(vic_low - vic_before)) * 1e3
let strobe_lead_ns = (tp2fall - tsamplefall) * 1e9
let gap12_ns = (tp2rise - tp1fall) * 1e9
echo "mass_rise_ns = $&mass_rise_ns"
echo "ref_fall_ns = $&ref_fall_ns"
echo "edge_skew_ns = $&edge_skew_ns"
echo "drive_err_uv = $&drive_err_uv"
echo "vicm_excursion_mv = $&vicm_excursion_mv"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "gap12_ns = $&gap12_ns"
.endc
.end
