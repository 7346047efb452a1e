"""Clock cycles from power-up to a valid sample."""

import os

from measure.table import main_guard, read_table, report, run_folder


def cycles_to_valid(outputs, common_modes, vcm, fraction=1e-3, cm_window=0.01):
    """First cycle from which every sample is valid, counted from 1.

    A sample is valid when it lies within fraction * |final| of the final
    sample and its output common mode within cm_window of vcm. When not even
    the last sample is valid, the count is one more than the cycles run.
    """
    if len(outputs) != len(common_modes) or len(outputs) < 2:
        raise ValueError("need at least two cycles of output and common mode")
    final = outputs[-1]
    if final == 0:
        raise ValueError("the final output is zero")
    first_valid = len(outputs) + 1
    for index in range(len(outputs) - 1, -1, -1):
        valid = (abs(outputs[index] - final) <= fraction * abs(final)
                 and abs(common_modes[index] - vcm) <= cm_window)
        if not valid:
            break
        first_valid = index + 1
    return first_valid


def main():
    path = os.path.join(run_folder(), "startup_samples.txt")
    table = read_table(path, ["cycle", "vod_v", "vocm_v", "vcm_v"])
    if table["cycle"] != [float(k + 1) for k in range(len(table["cycle"]))]:
        raise ValueError("cycles are not numbered 1, 2, 3 ...")
    vcm = table["vcm_v"][-1]
    print(f"startup: {len(table['cycle'])} cycles, final output {table['vod_v'][-1]:.6g} V")
    report({"cycles": cycles_to_valid(table["vod_v"], table["vocm_v"], vcm)})


if __name__ == "__main__":
    main_guard(main)
