"""Settling error after a full-scale step."""

import os

from measure.table import main_guard, read_table, report, run_folder


def settle_err_pct(first_samples, references, full_scale):
    """Largest difference between a first sample and its settled reference, in % FS."""
    if len(first_samples) != len(references) or not first_samples:
        raise ValueError("need one reference for every first sample")
    if full_scale == 0:
        raise ValueError("the full-scale output is zero")
    return 100.0 * max(abs(s - r) for s, r in zip(first_samples, references)) / abs(full_scale)


def main():
    path = os.path.join(run_folder(), "settle_samples.txt")
    table = read_table(path, ["dc_ff", "first_v", "reference_v"])
    top = max(table["dc_ff"])
    if top <= 0:
        raise ValueError("no step to a positive dC, so no full scale")
    full_scale = table["reference_v"][table["dc_ff"].index(top)]
    print(f"settle: {len(table['dc_ff'])} steps, full scale {full_scale:.6g} V at {top:g} fF")
    report({"settle_err_pct": settle_err_pct(table["first_v"], table["reference_v"], full_scale)})


if __name__ == "__main__":
    main_guard(main)
