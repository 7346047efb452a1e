"""Offset of the cap_array at dC = 0."""

import os

from measure import wave
from measure.table import main_guard, report, run_folder

INTEGRATOR_F = 1e-12
START_S = 90e-9
END_S = 290e-9


def offset_ff(start_v, end_v, vr):
    """Charge difference gathered on the integrator between two times, referred to dC in fF.

    A plate step of vr moves dC * vr on each side, so the two sides differ by 2 * dC * vr.
    """
    if vr <= 0:
        raise ValueError(f"vr {vr:g} must be positive")
    return 1e15 * (end_v - start_v) * INTEGRATOR_F / (2 * vr)


def main():
    data = wave.read_wrdata(os.path.join(run_folder(), "array.txt"), ["time", "v(qdiff)", "v(ref_src)"])
    time, charge = data["time"], data["v(qdiff)"]
    vr = data["v(ref_src)"][0]
    print(f"array: {len(time)} points, vr {vr:g} V")

    # read the integrator before the steps and after they settle
    start = wave.value_at(time, charge, START_S)
    end = wave.value_at(time, charge, END_S)
    report({"qstart": start, "qend": end, "offset_ff": offset_ff(start, end, vr)})


if __name__ == "__main__":
    main_guard(main)
