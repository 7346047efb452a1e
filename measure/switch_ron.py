"""tg_switch on-resistance, timing, oxide stress, injection and hold."""

import os

from measure import trace, wave
from measure.table import main_guard, report, run_folder

# node label and instance of each on-resistance point
POINTS = [("0p55", 1), ("0p65", 2), ("0p75", 3), ("0p85", 4), ("0p9", 5),
          ("0p95", 6), ("1p05", 7), ("1p15", 8), ("1p25", 9)]
INSTANCES = 12
STEP_V = 0.01
LATE_ON_S = (5.90e-6, 5.95e-6)
CLOCK_ON_S = 5.0005e-6
CLOCK_OFF_S = 6.0005e-6
OXIDE_START_S = 4.99e-6
INJECTION_BEFORE_S = (5.98e-6, 5.99e-6)
INJECTION_AFTER_S = (6.04e-6, 6.05e-6)
DRIFT_START_S = (6.02e-6, 6.03e-6)
DRIFT_FINISH_S = (6.97e-6, 6.98e-6)
SUPPLY_FIRST_S = (4.99e-6, 5.0e-6)
SUPPLY_LAST_START_S = 6.99e-6
CYCLE_S = 2e-6

# device terminals that share a gate oxide, with None for ground
OXIDE_PAIRS = [
    ("gate", "a"), ("gate", "b"), ("gate", "bottom"), ("gate", "lift"), ("gate", "supply"),
    ("lift", "top"),
    ("clkb", "a"), ("clkb", "b"), ("clkb", "bottom"), ("clkb", "release"), ("clkb", None),
    ("clk", "b"), ("clk", "lift"), ("clk", "bottom"), ("clk", "release"), ("clk", "supply"),
    ("supply", "release"),
    ("pump_a", "supply"), ("pump_a", "top"), ("pump_a", "pump_b"),
    ("pump_b", "supply"),
]
INNER_NODES = ["gate", "top", "bottom", "lift", "release", "pump_a", "pump_b"]


def _first_past(time, values, level, edge, after):
    """First time after a given time at which values lie above (rise) or below (fall) level."""
    start = wave.value_at(time, values, after)
    if (edge == "rise" and start > level) or (edge == "fall" and start < level):
        return after
    return wave.crossing(time, values, level, edge, after)


def on_current(time, current):
    """Average b current late in the third on phase."""
    return wave.average(time, current, *LATE_ON_S)


def resistance_ohm(current):
    """On-resistance from the current that the 10 mV step drives."""
    if current <= 0:
        raise ValueError(f"on current {current:g} A does not flow from b to a")
    return STEP_V / current


def turn_on_ns(time, current, on):
    """Time from the clock edge until the current reaches 90 % of its on value, in ns."""
    return 1e9 * (_first_past(time, current, 0.9 * on, "rise", CLOCK_ON_S) - CLOCK_ON_S)


def turn_off_ns(time, current, on):
    """Time from the clock edge until the current magnitude falls below 10 % of its on value, in ns."""
    magnitude = [abs(value) for value in current]
    return 1e9 * (_first_past(time, magnitude, 0.1 * on, "fall", CLOCK_OFF_S) - CLOCK_OFF_S)


def injection_fc(time, current):
    """Charge that moves into b across the turn-off, from averages of the running charge, in fC."""
    charge = trace.integral(time, current)
    return 1e15 * (wave.average(time, charge, *INJECTION_AFTER_S) - wave.average(time, charge, *INJECTION_BEFORE_S))


def drift_uv(time, values):
    """Drift of a held node over the off phase, in uV."""
    return 1e6 * (wave.average(time, values, *DRIFT_FINISH_S) - wave.average(time, values, *DRIFT_START_S))


def supply_na(time, current):
    """Average supply and clock current of one instance over the last cycle, in nA."""
    charge = trace.integral(time, current)
    drawn = wave.average(time, charge, SUPPLY_LAST_START_S, time[-1]) - wave.average(time, charge, *SUPPLY_FIRST_S)
    return 1e9 * drawn / CYCLE_S / INSTANCES


def main():
    folder = run_folder()
    ammeters = [f"i(vb{instance})" for _, instance in POINTS]
    names = ["time"] + ammeters + ["i(vsense10)", "v(b_11)", "v(b_12)", "v(clk)", "v(clkb)", "v(vdd)",
                                   "i(vdd)", "i(vclk)", "i(vclkb)"]
    data = wave.read_wrdata(os.path.join(folder, "switch_ron.txt"), names)
    time = data["time"]
    print(f"switch_ron: {len(time)} points")

    # on-resistance and switching times of each point
    figures = {}
    ron, on, off = [], [], []
    for label, instance in POINTS:
        current = [-value for value in data[f"i(vb{instance})"]]
        level = on_current(time, current)
        ron.append(resistance_ohm(level))
        figures[f"ron_{label}_ohm"] = ron[-1]
        on.append(turn_on_ns(time, current, level))
        off.append(turn_off_ns(time, current, level))
    figures["ron_max_ohm"] = max(ron)
    figures["on_ns"] = max(on)
    figures["off_ns"] = max(off)

    # gate-oxide stress of every instance over the last cycle
    oxide = 0.0
    for instance in range(1, INSTANCES + 1):
        columns = [f"v(a_{instance})", f"v(b_{instance})"] + [f"v(x{instance}.{node})" for node in INNER_NODES]
        nodes = wave.read_wrdata(os.path.join(folder, f"switch_ron_{instance}.txt"), ["time"] + columns)
        if nodes["time"] != time:
            raise ValueError(f"switch_ron_{instance}.txt has another time scale")
        named = {"a": nodes[columns[0]], "b": nodes[columns[1]],
                 "clk": data["v(clk)"], "clkb": data["v(clkb)"], "supply": data["v(vdd)"]}
        named.update({node: nodes[f"v(x{instance}.{node})"] for node in INNER_NODES})
        oxide = max(oxide, trace.largest_difference(time, named, OXIDE_PAIRS, OXIDE_START_S))
    print(f"switch_ron: oxide stress of {INSTANCES} instances")
    figures["oxide_max_v"] = oxide
    figures["vdd_v"] = data["v(vdd)"][0]

    # injection, hold and supply current
    figures["injection_fc"] = injection_fc(time, data["i(vsense10)"])
    figures["drift_up_uv"] = drift_uv(time, data["v(b_11)"])
    figures["drift_down_uv"] = drift_uv(time, data["v(b_12)"])
    total = [-a - b - c for a, b, c in zip(data["i(vdd)"], data["i(vclk)"], data["i(vclkb)"])]
    figures["supply_na"] = supply_na(time, total)
    report(figures)


if __name__ == "__main__":
    main_guard(main)
