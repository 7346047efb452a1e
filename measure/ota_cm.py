"""OTA input-pair gm over the input common mode."""

import os

from measure import wave
from measure.table import main_guard, report, run_folder

# file label and input common mode in V
LEVELS = [("0p82", 0.82), ("0p85", 0.85), ("0p88", 0.88), ("0p90", 0.90),
          ("0p93", 0.93), ("0p96", 0.96), ("1p00", 1.00)]
CENTRE = "0p90"


def gm_us(current_p, current_n):
    """Input-pair gm, in uS, from the output currents for a 1 V differential input.

    Each output carries half of gm, in opposite phase, so their difference is gm.
    """
    return 1e6 * abs(current_p - current_n)


def gm_ratio_min(gms, centre):
    """Lowest gm of the sweep against gm at the centre of the range."""
    if not gms:
        raise ValueError("no gm values")
    if centre <= 0:
        raise ValueError(f"gm at the centre is {centre:g}")
    return min(gms) / centre


def main():
    folder = run_folder()
    figures = {}
    for label, level in LEVELS:
        path = os.path.join(folder, f"ota_cm_{label}.txt")
        data = wave.read_wrdata(path, ["frequency", "i(vhold_p)", "i(vhold_n)"])
        if len(data["frequency"]) != 1:
            raise ValueError(f"{path}: expected one frequency, found {len(data['frequency'])}")
        figures[f"gm_{label}_us"] = gm_us(data["i(vhold_p)"][0], data["i(vhold_n)"][0])
        print(f"ota_cm: input common mode {level:.2f} V")

    # compare the lowest gm with the centre
    gms = [figures[f"gm_{label}_us"] for label, _ in LEVELS]
    figures["gm_ratio_min"] = gm_ratio_min(gms, figures[f"gm_{CENTRE}_us"])
    report(figures)


if __name__ == "__main__":
    main_guard(main)
