Offset by mismatch group
========================

.. This file is written by doc/offset_breakdown.py from the run folder of make offset-breakdown.

These figures come from `make offset-breakdown` of 2026-12-24 on commit 5b8113c-dirty, at tt and -40 °C in the low range. It runs `signoff sim signoff/hosta_charge.toml offset --corner tt --samples 30 --at temp=-40`, the offset row's 30 fixed seeds on the extracted core, and then reruns each sample with the mismatch of one group alone. Every device outside the group is instantiated through a wrapper that sets mismatch_factor to 0, so each device of the group keeps the draw that it has in the whole run. Before a group's runs the script prints every kit device's draw in the whole run, in a run without mismatch and in the group's run, and stops on any difference. Offsets are in fF of ΔC, and σ is the sample standard deviation of the 30 samples.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Mean
     - σ
     - abs(mean) + 3σ
   * - all
     - every device, the offset row's own runs
     - -0.001 fF
     - 0.127 fF
     - 0.381 fF
   * - hold_x
     - hold_xp and hold_xn, vcm to the C2X outer plates on p1x
     - +0.001 fF
     - 0.000 fF
     - 0.002 fF
   * - c2x
     - the twelve C2X units
     - +0.001 fF
     - 0.000 fF
     - 0.002 fF
   * - reset
     - reset_p and reset_n
     - +0.009 fF
     - 0.040 fF
     - 0.128 fF
   * - cref
     - the sixteen Cref units
     - -0.009 fF
     - 0.113 fF
     - 0.348 fF
   * - ota
     - the OTA
     - +0.002 fF
     - 0.005 fF
     - 0.015 fF
   * - rest
     - every other device: hold, transfer and transfer_x switches, C2 units, dummy units, CMFB, phase generator, drivers and the bench loads
     - +0.001 fF
     - 0.000 fF
     - 0.002 fF

With no mismatch at all the offset is +0.001 fF. The groups' σ add in power to 0.120 fF. Sample by sample, the sum of the groups' offsets, each less the offset without mismatch, differs from the whole run's offset less the same figure by 0.001 fF rms.
