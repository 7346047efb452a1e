"""Charge that the reset switches leave on the islands."""

import os

from measure import trace, wave
from measure.table import main_guard, report, run_folder

BEFORE_S = 20e-9
AFTER_S = 60e-9


def reset_edge(time, p1e, vdd):
    """Time of the second fall of p1e through vdd/2, because the first closing only charges the bootstraps."""
    return wave.crossing(time, p1e, vdd / 2, "fall", count=2)


def island_charge(time, current, edge):
    """Charge that flows into an island from 20 ns before the edge to 60 ns after it."""
    return trace.area(time, current, edge - BEFORE_S, edge + AFTER_S)


def offset_ff(charge_p, charge_n, vr):
    """Charge difference of the two islands referred to dC, in fF, as a plate step of vr would give it."""
    if vr <= 0:
        raise ValueError(f"vr {vr:g} must be positive")
    return 1e15 * (charge_p - charge_n) / (2 * vr)


def main():
    names = ["time", "v(p1e)", "v(vdd)", "v(vr)", "i(vsense_p)", "i(vsense_n)"]
    data = wave.read_wrdata(os.path.join(run_folder(), "injection.txt"), names)
    time = data["time"]
    vr = data["v(vr)"][0]

    # find the measured edge
    edge = reset_edge(time, data["v(p1e)"], data["v(vdd)"][0])
    print(f"injection: p1e falls at {edge * 1e9:.4g} ns, vr {vr:g} V")

    # integrate each island current across it
    charge_p = island_charge(time, data["i(vsense_p)"], edge)
    charge_n = island_charge(time, data["i(vsense_n)"], edge)
    report({"tedge": edge,
            "charge_p": charge_p,
            "charge_n": charge_n,
            "injection_p_fc": 1e15 * charge_p,
            "injection_n_fc": 1e15 * charge_n,
            "offset_ff": offset_ff(charge_p, charge_n, vr)})


if __name__ == "__main__":
    main_guard(main)
