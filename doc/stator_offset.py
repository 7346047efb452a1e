"""Write doc/stator_offset.rst from the run folder of `make stator-offset`."""

import os
import sys

from crossings.table import read_figures, sim_run

CORNERS = [
    ("tt", "tt, 1.80 V, 27 °C, cap typical"),
    ("ss_cold", "ss, 1.62 V, −40 °C, cap high"),
    ("ss_hot", "ss, 1.62 V, 105 °C, cap high"),
    ("ff_cold", "ff, 1.98 V, −40 °C, cap low"),
    ("ff_hot", "ff, 1.98 V, 105 °C, cap low"),
]
SPLITS_PF = [("0.0", 0.0), ("0.1p", 0.1), ("0.2p", 0.2)]
VR = 0.9


def run_folder(spec, corner, split):
    """The offset run of one corner and split, as signoff sim names it."""
    return os.path.join(spec, "offset", f"{corner}_stator_split_{split}")


def implied_step_mv(offset_ff, baseline_ff, split_pf):
    """Input common-mode step that the offset change implies, in mV.

    The offset moves by -(Cstp - Cstn) * dvicm / (2 vr), and Cstp - Cstn is
    twice the split.
    """
    if split_pf <= 0:
        raise ValueError("the split must be positive")
    return -1e3 * 2 * VR * (offset_ff - baseline_ff) / (2 * split_pf * 1e3)


def main():
    spec, output, commit, day = sim_run(sys.argv[1:], "stator_offset.py", "stator-offset")

    rows = []
    for corner, words in CORNERS:
        offsets = {}
        for split, _ in SPLITS_PF:
            figures = read_figures(run_folder(spec, corner, split))
            if "offset_ff" not in figures:
                sys.exit(f"{run_folder(spec, corner, split)}: no offset_ff")
            offsets[split] = figures["offset_ff"]
        steps = [implied_step_mv(offsets[split], offsets["0.0"], value) for split, value in SPLITS_PF[1:]]
        rows.append((corner, words, offsets, steps))

    lines = [
        "Offset with unequal stator parasitics",
        "=====================================",
        "",
        ".. This file is written by doc/stator_offset.py from the run folder of make stator-offset.",
        "",
        f"These figures come from `make stator-offset` of {day} on commit {commit}. It runs "
        "`signoff sim signoff/hosta_charge.toml offset --samples 0 --at stator_split=0.0,0.1p,0.2p` "
        "at the five corners, so every run is the nominal channel at ΔC = 0, with the four core "
        "cells extracted and no mismatch. A split of 0.1 pF puts 1.1 pF on stp and 0.9 pF on stn, "
        "and 0.2 pF puts 1.2 pF and 0.8 pF. Offsets are in fF of ΔC. The last two columns give the "
        "input common-mode step Δvicm that each offset change implies through "
        "−ΔCstator·Δvicm/(2·vr), with ΔCstator = Cstp − Cstn.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Conditions",
        "     - Equal (1.0 and 1.0 pF)",
        "     - 1.1 and 0.9 pF",
        "     - 1.2 and 0.8 pF",
        "     - Δvicm from 1.1 and 0.9 pF",
        "     - Δvicm from 1.2 and 0.8 pF",
    ]
    for corner, words, offsets, steps in rows:
        lines += [f"   * - {corner}", f"     - {words}"]
        lines += [f"     - {offsets[split]:+.3f} fF" for split, _ in SPLITS_PF]
        lines += [f"     - {step:+.1f} mV" for step in steps]
    with open(output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"stator-offset: wrote {output}")


if __name__ == "__main__":
    main()
