"""C2, C2X and Cref of the cap_array."""

import os

from measure import trace, wave
from measure.table import main_guard, report, run_folder

# figure, ammeter and nominal value in fF
CAPACITORS = [
    ("c2p_ff", "i(vsense_gp_a)", 750.0),
    ("c2n_ff", "i(vsense_gn_a)", 750.0),
    ("crefp_ff", "i(vsense_gp_b)", 1000.0),
    ("crefn_ff", "i(vsense_gn_b)", 1000.0),
    ("c2xp_ff", "i(vsense_gp_x)", 750.0),
    ("c2xn_ff", "i(vsense_gn_x)", 750.0),
]


def error_max_pct(values, nominals):
    """Largest deviation of a value from its nominal, in percent of the nominal."""
    if len(values) != len(nominals) or not values:
        raise ValueError("need one nominal for each value")
    if any(nominal <= 0 for nominal in nominals):
        raise ValueError("a nominal value must be positive")
    return max(100 * abs(value / nominal - 1) for value, nominal in zip(values, nominals))


def main():
    path = os.path.join(run_folder(), "cap_values.txt")
    data = wave.read_wrdata(path, ["frequency"] + [ammeter for _, ammeter, _ in CAPACITORS])
    if len(data["frequency"]) != 1:
        raise ValueError(f"{path}: expected one frequency, found {len(data['frequency'])}")
    frequency = data["frequency"][0]
    print(f"cap_values: virtual-ground currents at {frequency / 1e6:g} MHz")

    # convert the currents to capacitance
    figures = {name: 1e15 * trace.capacitance(frequency, data[ammeter][0])
               for name, ammeter, _ in CAPACITORS}
    figures["err_max_pct"] = error_max_pct([figures[name] for name, _, _ in CAPACITORS],
                                           [nominal for _, _, nominal in CAPACITORS])
    report(figures)


if __name__ == "__main__":
    main_guard(main)
