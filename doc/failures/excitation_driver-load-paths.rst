Load connections ran side by side and coupled the logic
=======================================================

In the second layout each load capacitor's top plate reached its spine on met4, with a jog of its own under channel a at a pitch of 0.7 µm. The jogs ran side by side for up to 17 µm and coupled up to 2.7 fF between logic nets (down_delay to up_delay, down_seen to up_delay), and oxide_stress was 29.1 mV at tt. Moving the couplings above 1 fF to vss gave 15.5 mV.

A vss shield between each two jogs brought tt to 19.2 mV, but ss_cold was 25.7 mV, set by upb. Extending each shield up between the two risers, running vss lines between the spines, putting each level of the gate channel between two vss shields, moving inb's spine to the left of its column, moving release_lo to the end of the switch row away from precharge, and spacing the two pump capacitors 2 µm further apart brought ss_cold to 17.6 mV. What is left is spread over many terms of 0.3 fF to 0.6 fF near the devices.

Seen in ``signoff sim signoff/hosta_charge.toml channel`` at tt and ss_cold on each layout, and in scratch reruns of those decks with the extracted driver swapped in or with chosen couplings moved to vss.
