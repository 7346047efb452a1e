hosta-charge channel: noise per sample, estimate from .noise
.include static_pair.spice

* Island capacitance probes
* The array, an OTA at its operating point and an open reset switch are
* measured at their ports, so a drawn cell brings its extracted capacitance.
* array with each virtual ground driven in turn and every bottom plate held
xcaps_probe cap_vgp cap_vgn cap_c2p cap_c2n cap_c2xp cap_c2xn cap_ref 0 cap_array
vcap_vgp cap_vgp 0 dc 0.9 ac 0
vcap_vgn cap_vgn 0 dc 0.9 ac 0
vcap_c2p cap_c2p 0 dc 0.9
vcap_c2n cap_c2n 0 dc 0.9
vcap_c2xp cap_c2xp 0 dc 0.9 ac 0
vcap_c2xn cap_c2xn 0 dc 0.9
vcap_ref cap_ref 0 dc 0

* OTA in a DC-only loop, inputs driven in antiphase, outputs held for AC
ibias_probe vdd ota_ibias 10u
xota_probe ota_inp ota_inn ota_outp ota_outn ota_cmfb ota_vbcm ota_ibias en2 vdd 0 ota
eota_fbp ota_fbp 0 vol='v(ota_outp)'
eota_fbn ota_fbn 0 vol='v(ota_outn)'
rota_fbp ota_fbp ota_gn 1e9 noisy=0
rota_fbn ota_fbn ota_gp 1e9 noisy=0
vota_inp ota_inp ota_gp dc 0 ac 0
vota_inn ota_inn ota_gn dc 0 ac 0
eota_cm ota_cmfb 0 vol='v(ota_vbcm) + 0.5*(v(ota_outp) + v(ota_outn)) - 0.9'
cota_holdp ota_outp 0 1
cota_holdn ota_outn 0 1
cota_gp ota_gp 0 1
cota_gn ota_gn 0 1

* reset switch held open, island side driven
xsw_probe sw_a sw_b sw_clk sw_clkb vdd 0 tg_switch
vsw_a sw_a 0 0.9
vsw_b sw_b 0 dc 0.9 ac 0
vsw_clk sw_clk 0 0
vsw_clkb sw_clkb 0 {vdd}

* Island charge of each virtual ground in the reset copy, over the island's
* whole capacitance: the node's own noise less that of every driven plate,
* each weighted by its share. The reset switches freeze this when they open.
* The shares are set from the probes before the noise runs.
vshare_c2 share_c2 0 0
vshare_c2x share_c2x 0 0
vshare_plate share_plate 0 0
vshare_ref share_ref 0 0
bislandp islandp 0 v = v(vgp1) - v(share_c2) * v(xp1.c2p) - v(share_c2x) * v(xp1.c2xp)
+ - v(share_plate) * v(mass1) - v(share_ref) * v(xp1.ref)
bislandn islandn 0 v = v(vgn1) - v(share_c2) * v(xp1.c2n) - v(share_c2x) * v(xp1.c2xn)
+ - v(share_plate) * v(mass1) - v(share_ref) * v(xp1.ref)

.tran 1n {1.5 * period + 0.5u} 0 20n

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
run
wrdata noise_tran.txt v(vr2) v(vdd) v(range2)

* Switch to the sparse solver for the small-signal runs only. KLU breaks
* .noise, and the transient runs a third faster with it.
option sparse

* hold every bootstrap top where the transient left it
let last = length(time) - 1
foreach copy p1 p2
  foreach switch reset_p reset_n hold_p hold_n transfer_p transfer_n hold_xp hold_xn transfer_xp
+ transfer_xn drive_mass drive_ref
    let level = v(x{$copy}.x{$switch}.top)[last]
    alter vforce_{$copy}{$switch} dc = $&level
    alter rforce_{$copy}{$switch} = 1e9
  end
end

* probe the island parts at 1 MHz, P side then N side
alter @vvcm[acmag] = 0
alter @vcap_vgp[acmag] = 1
alter @vota_inp[acmag] = 0.5
alter @vota_inn[acmag] = 0.5
alter @vota_inn[acphase] = 180
alter @vsw_b[acmag] = 1
ac lin 1 1meg 1meg
wrdata noise_island_p.txt i(vcap_c2p) i(vcap_c2xp) i(vcap_ref) i(vcap_vgp) i(vcap_vgn) i(vota_inp)
+ i(vsw_b)
alter @vcap_vgp[acmag] = 0
alter @vcap_vgn[acmag] = 1
ac lin 1 1meg 1meg
wrdata noise_island_n.txt i(vcap_c2n) i(vcap_c2xn) i(vcap_ref)
alter @vcap_vgn[acmag] = 0

* probe the C2X outer plate, which floats in the low range's transfer phase
alter @vcap_c2xp[acmag] = 1
ac lin 1 1meg 1meg
wrdata noise_island_x.txt i(vcap_c2xp)
alter @vcap_c2xp[acmag] = 0
alter @vota_inp[acmag] = 0
alter @vota_inn[acmag] = 0
alter @vsw_b[acmag] = 0
alter @vvcm[acmag] = 1

* set the island shares from the probes
* The reset run needs the shares before it starts, so measure.noise runs here
* on the probe files and hands the shares back as a raw file.
shell PYTHONPATH=$ROOT python3 -m measure.noise island .
load noise_shares.raw
alter vshare_c2 dc = $&share_c2
alter vshare_c2x dc = $&share_c2x
alter vshare_plate dc = $&share_plate
alter vshare_ref dc = $&share_ref

* Low frequencies are left out: the double sampling removes them below fs/10.
* The integrated plot's scale is onoise_total, so each file holds both totals.
noise v(islandp, islandn) vvcm dec 20 50k 1g
wrdata noise_reset.txt inoise_total
noise v(outp2, outn2) vvcm dec 20 50k 1g
wrdata noise_transfer.txt inoise_total
.endc
.end
