"""Input-referred noise per sample, estimated from .noise runs."""

import math
import os

from measure.table import main_guard, read_table, report, run_folder

BOLTZMANN = 1.380649e-23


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


def ktc_floor_ff(total_capacitance, feedback_capacitance, sensitivity, celsius):
    """The reset part's floor, in fF of dC: kT/C of the island on each side.

    The two islands freeze independent charges of sqrt(kT*C) each, so the
    differential charge is sqrt(2kT*C), and it reaches the output over C2.
    """
    if sensitivity <= 0 or total_capacitance <= 0 or feedback_capacitance <= 0:
        raise ValueError("sensitivity and capacitances must be positive")
    kelvin = celsius + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {celsius} C is below absolute zero")
    charge = math.sqrt(2 * BOLTZMANN * kelvin * total_capacitance)
    return 1e15 * charge / feedback_capacitance / sensitivity


def run_temperature():
    """The temperature of the current run, in degrees Celsius."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP '{text}' is not a number") from None
    if not math.isfinite(celsius):
        raise ValueError(f"SIGNOFF_TEMP is {text}")
    return celsius


def main():
    path = os.path.join(run_folder(), "noise_results.txt")
    table = read_table(path, ["reset_vrms", "ctot_f", "c2_f", "transfer_vrms", "sens_v_per_f"])
    if len(table["ctot_f"]) != 1:
        raise ValueError("expected one row of noise results")
    total, reset, transfer = noise_ff(table["reset_vrms"][0], table["ctot_f"][0], table["c2_f"][0],
                                      table["transfer_vrms"][0], table["sens_v_per_f"][0])
    floor = ktc_floor_ff(table["ctot_f"][0], table["c2_f"][0], table["sens_v_per_f"][0],
                         run_temperature())
    print(f"noise: reset part {reset:.4g} fF, transfer part {transfer:.4g} fF, "
          f"reset floor {floor:.4g} fF")
    report({"noise_ff": total, "noise_reset_ff": reset, "noise_transfer_ff": transfer,
            "noise_reset_floor_ff": floor, "noise_reset_ratio": reset / floor})


if __name__ == "__main__":
    main_guard(main)
