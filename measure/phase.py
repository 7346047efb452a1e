"""phase_generator timing and supply current."""

import os

from measure import wave
from measure.table import main_guard, report, run_folder

PHASES = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e"]
HOLD_START_S = 0.2e-6
HOLD_STOP_S = 1.95e-6
CYCLE_START_S = 2.5e-6
CYCLE_STOP_S = 6.5e-6

# each complement against its true output
COMPLEMENTS = [
    ("t_p1b_rise", "t_p1_fall"),
    ("t_p1b_fall", "t_p1_rise"),
    ("t_p1eb_rise", "t_p1e_fall"),
    ("t_p1eb_fall", "t_p1e_rise"),
    ("t_p2b_fall", "t_p2_rise"),
    ("t_p2b_rise", "t_p2_fall"),
]


def hold_levels(time, phases, start, stop):
    """Lowest p1 and p1e and highest p2 and p2e while en is low."""
    return {"hold_p1": wave.peak(time, phases["p1"], start, stop)[0],
            "hold_p1e": wave.peak(time, phases["p1e"], start, stop)[0],
            "hold_p2": wave.peak(time, phases["p2"], start, stop)[1],
            "hold_p2e": wave.peak(time, phases["p2e"], start, stop)[1]}


def hold_ok(levels, vdd):
    """1 if p1 and p1e stay above 90 % of vdd and p2 and p2e below 10 %, else 0."""
    high = min(levels["hold_p1"], levels["hold_p1e"]) > 0.9 * vdd
    low = max(levels["hold_p2"], levels["hold_p2e"]) < 0.1 * vdd
    return 1 if high and low else 0


def phase_crossings(time, phases, vdd, after):
    """First rise and fall of every phase through vdd/2 after a given time, as t_NAME_EDGE."""
    return {f"t_{name}_{edge}": wave.crossing(time, phases[name], vdd / 2, edge, after)
            for name in PHASES for edge in ("rise", "fall")}


def relations_ns(times):
    """Non-overlap gaps, early-phase leads and strobe placement, in ns."""
    return {"gap12_ns": 1e9 * (times["t_p2_rise"] - times["t_p1_fall"]),
            "gap21_ns": 1e9 * (times["t_p1e_rise"] - times["t_p2_fall"]),
            "p1e_lead_ns": 1e9 * (times["t_p1_fall"] - times["t_p1e_fall"]),
            "p1_lag_ns": 1e9 * (times["t_p1_rise"] - times["t_p1e_rise"]),
            "strobe_lead_ns": 1e9 * (times["t_p2_fall"] - times["t_p2e_fall"]),
            "strobe_start_ns": 1e9 * (times["t_p2e_rise"] - times["t_p2_rise"])}


def skew_max_ns(times):
    """Largest time between a complement's edge and its true output's, in ns."""
    return 1e9 * max(abs(times[complement] - times[true]) for complement, true in COMPLEMENTS)


def transition_s(time, values, vdd, edge, after):
    """10 % to 90 % time of the first edge after a given time, each level found on its own."""
    low = wave.crossing(time, values, 0.1 * vdd, edge, after)
    high = wave.crossing(time, values, 0.9 * vdd, edge, after)
    return high - low if edge == "rise" else low - high


def overshoot_mv(time, phases, supply, start, stop):
    """Largest excursion of any phase above the supply or below ground, in mV, and never below zero."""
    beyond = 0.0
    for name in PHASES:
        above = [value - rail for value, rail in zip(phases[name], supply)]
        below = [-value for value in phases[name]]
        beyond = max(beyond, wave.peak(time, above, start, stop)[1], wave.peak(time, below, start, stop)[1])
    return 1e3 * beyond


def main():
    columns = [f"v({name})" for name in PHASES]
    data = wave.read_wrdata(os.path.join(run_folder(), "phase.txt"), ["time", "v(vdd)", "i(vsense)"] + columns)
    time = data["time"]
    phases = {name: data[f"v({name})"] for name in PHASES}
    vdd = data["v(vdd)"][0]
    print(f"phase: {len(time)} points, vdd {vdd:g} V")

    # hold while en is low
    levels = hold_levels(time, phases, HOLD_START_S, HOLD_STOP_S)
    report(levels)

    # phase crossings of the first cycle after en rises
    times = phase_crossings(time, phases, vdd, CYCLE_START_S)
    order = ["t_p1e_fall", "t_p1_fall", "t_p2_rise", "t_p2e_rise", "t_p2e_fall", "t_p2_fall",
             "t_p1e_rise", "t_p1_rise", "t_p1b_rise", "t_p1b_fall", "t_p1eb_rise", "t_p1eb_fall",
             "t_p2b_fall", "t_p2b_rise"]
    report({name: times[name] for name in order})

    # every edge, 10 % to 90 %
    edges = []
    for name in PHASES:
        rise = transition_s(time, phases[name], vdd, "rise", CYCLE_START_S)
        fall = transition_s(time, phases[name], vdd, "fall", CYCLE_START_S)
        report({"t_rise": rise, "t_fall": fall})
        edges += [rise, fall]

    # supply current over two whole cycles
    idd = wave.average(time, data["i(vsense)"], CYCLE_START_S, CYCLE_STOP_S)
    report({"idd": idd})

    figures = relations_ns(times)
    figures["skew_max_ns"] = skew_max_ns(times)
    figures["edge_max_ns"] = 1e9 * max(edges)
    figures["overshoot_mv"] = overshoot_mv(time, phases, data["v(vdd)"], CYCLE_START_S, CYCLE_STOP_S)
    figures["idd_ua"] = 1e6 * idd
    figures["hold_ok"] = hold_ok(levels, vdd)
    figures["rows"] = len(time)
    report(figures)


if __name__ == "__main__":
    main_guard(main)
