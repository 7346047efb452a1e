hosta-charge channel: noise per sample, estimate from .noise
.include static_pair.spice

* Island charge of each virtual ground in the reset copy, over the island's
* whole capacitance: the node's own noise less that of every driven plate,
* each weighted by its share. The reset switches freeze this when they open.
.param unit = {sw_cap_mim_ca * (7.76 + sw_cap_mim_dw * 1e6) * (7.76 + sw_cap_mim_dw * 1e6)}
.param feedback = {6 * unit}
.param reference = {8 * unit}
.param plate = 1p
.param stator = 1p
.param amplifier = 0.1p
.param island = {feedback + reference + plate + stator + amplifier}
bislandp islandp 0 v = v(vgp1) - ({feedback} * v(xp1.c2p) + {plate} * v(mass1) + {reference} * v(xp1.ref)) / {island}
bislandn islandn 0 v = v(vgn1) - ({feedback} * v(xp1.c2n) + {plate} * v(mass1) + {reference} * v(xp1.ref)) / {island}
* capacitances for the report
vfeedback feedback_value 0 {feedback}
visland island_value 0 {island}

.tran 1n 7u 0 20n
.options sparse

.control
set wr_singlescale
set wr_vecnames
run

* hold every bootstrap top where the transient left it
let last = length(time) - 1
foreach copy p1 p2
  foreach switch reset_p reset_n hold_p hold_n transfer_p transfer_n drive_mass drive_ref
    let level = v(x{$copy}.x{$switch}.top)[last]
    alter vforce_{$copy}{$switch} dc = $&level
    alter rforce_{$copy}{$switch} = 1e9
  end
end

* Low frequencies are left out: the double sampling removes them below fs/10.
let feedback_f = v(feedback_value)[0]
let island_f = v(island_value)[0]
let sens = 2 * v(vr2)[last] / feedback_f
set feedback_text = "$&feedback_f"
set island_text = "$&island_f"
set sens_text = "$&sens"
noise v(islandp, islandn) vvcm dec 20 50k 1g
set reset_text = "$&onoise_total"
noise v(outp2, outn2) vvcm dec 20 50k 1g
set transfer_text = "$&onoise_total"
echo "reset_vrms ctot_f c2_f transfer_vrms sens_v_per_f" > noise_results.txt
echo "$reset_text $island_text $feedback_text $transfer_text $sens_text" >> noise_results.txt
.endc
.end
