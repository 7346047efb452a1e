A load on the input inverter alone moved the overshoot elsewhere
=================================================================

The input edge couples through the gate overlaps onto inb, which rose 41 mV above vdd at ss_cold (1.662 V). A 20 fF MIM capacitor on inb alone brought the driver's largest oxide voltage to 1.653 V, now set by down_seen against up, because the same edge reaches the series nodes and the seen nodes through their own gates. Loads of 20 fF on inb, up_seen, down_seen, up_mid and down_mid hold every inner node to 13 mV above vdd (1.633 V) with unchanged edges and settling, and that is the version kept. The figure of the driver testbench is then 1.649 V at ss_cold and 1.995 V at ff_cold (vdd 1.98 V). At ss_cold it is the driver's input itself, which the testbench's stand-in for the phase generator drives 28 mV above vdd. In the channel the phase generator's outputs go 23 mV to 69 mV above vdd and up to 115 mV below vss at ss_cold, so no change inside the driver can hold its oxide to vdd.

Seen in scratch runs of the driver testbench at ss_cold with the loads added to the driver netlist, and in ``signoff sim signoff/hosta_charge.toml driver --corner ss_cold,ff_cold -j 2``.
