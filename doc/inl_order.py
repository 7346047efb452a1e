"""Write doc/inl_order.rst from the run folder of `make inl-order`."""

import os
import re
import sys

from crossings.table import sim_run
from measure.inl import inl_pct
from stator_offset import CORNERS

RANGES = [("", "low, ±200 fF"), ("_range_1", "high, ±400 fF")]
POINT = re.compile(r"^inl: strobe fall (\d+), dC ([-+0-9.eE]+) fF$")
OUTPUT = re.compile(r"^vodk = ([-+0-9.eE]+)$")


def run_folder(spec, corner, direction, range_suffix):
    """The inl run of one corner, sweep order and range, as signoff sim names it."""
    return os.path.join(spec, "inl", f"{corner}_direction_{direction}{range_suffix}")


def read_points(folder):
    """{dC: output} of every sweep point that the inl post printed in a run folder."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    points = {}
    capacitance = None
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            line = line.strip()
            point = POINT.match(line)
            if point:
                capacitance = float(point.group(2))
                continue
            output = OUTPUT.match(line)
            if output:
                if capacitance is None or capacitance in points:
                    raise ValueError(f"{path}: an output with no new sweep point before it")
                points[capacitance] = float(output.group(1))
                capacitance = None
    if len(points) < 3:
        raise ValueError(f"{path}: {len(points)} sweep points")
    return points


def split_orders(forward, reverse):
    """INL of each order, of their mean and the largest half difference, in % FS.

    A drift of the channel over the run enters the two orders with opposite
    signs, and a static curve enters both alike, so the mean of the two
    outputs at each dC holds the static part. Full scale is the mean output at
    the largest dC.
    """
    if sorted(forward) != sorted(reverse):
        raise ValueError("the two sweeps hold different dC points")
    capacitances = sorted(forward)
    first = [forward[c] for c in capacitances]
    second = [reverse[c] for c in capacitances]
    mean = [(a + b) / 2 for a, b in zip(first, second)]
    full_scale = abs(mean[-1])
    if full_scale == 0:
        raise ValueError("the full-scale output is zero")
    half = [(a - b) / 2 for a, b in zip(first, second)]
    slope = (half[-1] - half[0]) / (capacitances[-1] - capacitances[0])
    drift = max(abs(h - (half[0] + slope * (c - capacitances[0]))) for c, h in zip(capacitances, half))
    return {
        "forward": inl_pct(capacitances, first),
        "reverse": inl_pct(capacitances, second),
        "static": inl_pct(capacitances, mean),
        "drift": 100.0 * drift / full_scale,
    }


def main():
    spec, output, commit, day = sim_run(sys.argv[1:], "inl_order.py", "inl-order")

    rows = []
    for range_suffix, range_words in RANGES:
        for corner, words in CORNERS:
            forward = read_points(run_folder(spec, corner, "1.0", range_suffix))
            reverse = read_points(run_folder(spec, corner, "-1.0", range_suffix))
            rows.append((range_words, corner, words, split_orders(forward, reverse)))

    lines = [
        "INL in both sweep orders",
        "========================",
        "",
        ".. This file is written by doc/inl_order.py from the run folder of make inl-order.",
        "",
        f"These figures come from `make inl-order` of {day} on commit {commit}. It runs the inl "
        "testbench of signoff/hosta_charge.toml at the five corners in both ranges, once with ΔC "
        "stepped from minus to plus full scale (forward, as the inl row runs it) and once from plus "
        "to minus full scale (reverse), with no mismatch. Anything that drifts over the run enters "
        "the two orders with opposite signs, and a static curve enters both alike. The static INL "
        "is the INL of the mean of the two outputs at each ΔC, and the drift column is the largest "
        "half difference of the two orders after its own endpoint line. Every figure is in % of "
        "the output at full scale.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Range",
        "     - Corner",
        "     - Conditions",
        "     - Forward",
        "     - Reverse",
        "     - Static",
        "     - Drift",
    ]
    for range_words, corner, words, figures in rows:
        lines += [f"   * - {range_words}", f"     - {corner}", f"     - {words}"]
        lines += [f"     - {figures[name]:.4f} %" for name in ("forward", "reverse", "static", "drift")]
    with open(output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"inl-order: wrote {output}")


if __name__ == "__main__":
    main()
