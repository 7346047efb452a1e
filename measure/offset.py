"""Offset at dC = 0, referred to dC."""

import os

from measure.table import main_guard, read_table, report, run_folder


def offset_ff(zero_output, full_output, full_capacitance):
    """Output at dC = 0 over the sensitivity taken from the dC = 0 and full-scale samples."""
    if full_capacitance == 0 or full_output == zero_output:
        raise ValueError("no sensitivity to refer the offset through")
    sensitivity = (full_output - zero_output) / full_capacitance
    return zero_output / sensitivity


def main():
    table = read_table(os.path.join(run_folder(), "offset_samples.txt"), ["dc_ff", "vod_v"])
    if sorted(table["dc_ff"]) != sorted([0.0, max(table["dc_ff"])]) or max(table["dc_ff"]) <= 0:
        raise ValueError("expected one sample at dC = 0 and one at a positive dC")
    zero = table["vod_v"][table["dc_ff"].index(0.0)]
    top = max(table["dc_ff"])
    full = table["vod_v"][table["dc_ff"].index(top)]
    print(f"offset: {zero * 1e3:.4g} mV at dC = 0, {full * 1e3:.4g} mV at {top:g} fF")
    report({"offset_ff": offset_ff(zero, full, top)})


if __name__ == "__main__":
    main_guard(main)
