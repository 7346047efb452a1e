"""Write doc/rates.rst from the run folder of `make rates`."""

import os
import sys

from crossings.table import read_figures, sim_run
from stator_offset import CORNERS

RATE = "ibias_5u_period_4u"
RANGES = [("", "low"), ("_range_1", "high")]

# bench, figure, heading, format, and the limits of the row that judges it at 500 kS/s in each range
FIGURES = [
    ("channel", "sens_mv_ff", "Gain (mV/fF)", "{:.3f}", {"low": (2.0, 2.9), "high": (1.0, 1.45)}),
    ("inl", "inl_pct", "INL (% FS)", "{:.4f}", {"low": (None, 0.2), "high": (None, 0.2)}),
    ("settle", "settle_err_pct", "Settling (% FS)", "{:.4f}", {"low": (None, 0.1), "high": (None, 0.1)}),
    ("channel", "power_mw", "Power (mW)", "{:.4f}", {"low": (None, None), "high": (None, None)}),
]


def run_folder(spec, bench, corner, range_suffix):
    """The run of one bench, corner and range at 250 kS/s, as signoff sim names it."""
    return os.path.join(spec, bench, f"{corner}_{RATE}{range_suffix}")


def within(value, limits):
    """Whether a figure lies inside its row's limits; None is an open side."""
    low, high = limits
    return (low is None or value >= low) and (high is None or value <= high)


def figure(spec, bench, name, corner, range_suffix):
    folder = run_folder(spec, bench, corner, range_suffix)
    figures = read_figures(folder)
    if name not in figures:
        raise ValueError(f"{folder}: no {name}")
    return figures[name]


def main():
    spec, output, commit, day = sim_run(sys.argv[1:], "rates.py", "rates")

    lines = [
        "The channel at 250 kS/s",
        "=======================",
        "",
        ".. This file is written by doc/rates.py from the run folder of make rates.",
        "",
        f"These figures come from `make rates` of {day} on commit {commit}. It runs the channel, "
        "inl and settle testbenches of signoff/hosta_charge.toml at the five corners in both "
        "ranges with a clock of 250 kHz (period 4 µs) and ibias of 5 µA, halfway between the "
        "rates that the rows judge (500 kS/s and 125 kS/s), with no mismatch. A figure marked "
        "(out) lies outside the limit that its row sets at 500 kS/s.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Range",
        "     - Corner",
    ]
    lines += [f"     - {heading}" for _, _, heading, _, _ in FIGURES]
    outside = 0
    for range_suffix, range_name in RANGES:
        for corner, _ in CORNERS:
            lines += [f"   * - {range_name}", f"     - {corner}"]
            for bench, name, _, form, limits in FIGURES:
                value = figure(spec, bench, name, corner, range_suffix)
                mark = "" if within(value, limits[range_name]) else " (out)"
                outside += bool(mark)
                lines.append(f"     - {form.format(value)}{mark}")
    lines += ["", "The corners are " + "; ".join(f"{corner} ({words})" for corner, words in CORNERS) + "."]
    with open(output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"rates: wrote {output}, {outside} figures outside their limits")


if __name__ == "__main__":
    main()
