"""Input-referred noise per sample, estimated from .noise runs."""

import math
import os

from measure.table import main_guard, read_table, report, run_folder


def noise_ff(reset_vrms, total_capacitance, feedback_capacitance, transfer_vrms, sensitivity):
    """rms noise of one sample, in fF of dC, and its two parts.

    reset_vrms is the differential noise of the island charge divided by the
    island's total capacitance, as the opening reset switches freeze it. That
    charge reaches the output as total_capacitance * reset_vrms / C2.
    transfer_vrms is the differential output noise at the sampling instant.
    Both are referred to dC through the sensitivity in V/F and add in power.
    """
    if sensitivity <= 0 or total_capacitance <= 0 or feedback_capacitance <= 0:
        raise ValueError("sensitivity and capacitances must be positive")
    if reset_vrms < 0 or transfer_vrms < 0:
        raise ValueError("an rms value is negative")
    reset = total_capacitance * reset_vrms / feedback_capacitance / sensitivity
    transfer = transfer_vrms / sensitivity
    return 1e15 * math.hypot(reset, transfer), 1e15 * reset, 1e15 * transfer


def main():
    path = os.path.join(run_folder(), "noise_results.txt")
    table = read_table(path, ["reset_vrms", "ctot_f", "c2_f", "transfer_vrms", "sens_v_per_f"])
    if len(table["ctot_f"]) != 1:
        raise ValueError("expected one row of noise results")
    total, reset, transfer = noise_ff(table["reset_vrms"][0], table["ctot_f"][0], table["c2_f"][0],
                                      table["transfer_vrms"][0], table["sens_v_per_f"][0])
    print(f"noise: reset part {reset:.4g} fF, transfer part {transfer:.4g} fF")
    report({"noise_ff": total, "noise_reset_ff": reset, "noise_transfer_ff": transfer})


if __name__ == "__main__":
    main_guard(main)
