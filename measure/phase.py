"""phase_generator timing and supply current."""

import os

from measure import wave
from measure.table import main_guard, report, run_folder

PHASES = ["p1", "p1b", "p1x", "p1xb", "p1e", "p1eb", "p2", "p2b", "p2x", "p2xb", "p2e"]
RANGE_PHASES = ["p2x", "p2xb"]
HOLD_START_S = 0.2e-6
HOLD_STOP_S = 1.95e-6
CYCLE_START_S = 2.5e-6
CYCLE_STOP_S = 6.5e-6

# Edges are clear of the rails this long after p1x falls and before p1e rises.
REST_GUARD_S = 2e-9

# each complement against its true output
COMPLEMENTS = [
    ("t_p1b_rise", "t_p1_fall"),
    ("t_p1b_fall", "t_p1_rise"),
    ("t_p1eb_rise", "t_p1e_fall"),
    ("t_p1eb_fall", "t_p1e_rise"),
    ("t_p2b_fall", "t_p2_rise"),
    ("t_p2b_rise", "t_p2_fall"),
]
PULSE_COMPLEMENTS = [
    ("t_p1xb_rise", "t_p1x_fall"),
    ("t_p1xb_fall", "t_p1x_rise"),
]
RANGE_COMPLEMENTS = PULSE_COMPLEMENTS + [
    ("t_p2xb_fall", "t_p2x_rise"),
    ("t_p2xb_rise", "t_p2x_fall"),
]

# spans between edges, each as (later edge, earlier edge)
RELATIONS = {
    "gap12_ns": ("t_p2_rise", "t_p1_fall"),
    "gap21_ns": ("t_p1e_rise", "t_p2_fall"),
    "p1e_lead_ns": ("t_p1_fall", "t_p1e_fall"),
    "p1_lag_ns": ("t_p1_rise", "t_p1e_rise"),
    "strobe_lead_ns": ("t_p2_fall", "t_p2e_fall"),
    "strobe_start_ns": ("t_p2e_rise", "t_p2_rise"),
}
RANGE_RELATIONS = {
    "p1x_rise_lag_ns": ("t_p1x_rise", "t_p1_rise"),
    "p1x_fall_lag_ns": ("t_p1x_fall", "t_p1_fall"),
    "p2x_rise_lag_ns": ("t_p2x_rise", "t_p2_rise"),
    "p2x_fall_lag_ns": ("t_p2x_fall", "t_p2_fall"),
    "gap12x_ns": ("t_p2x_rise", "t_p1x_fall"),
    "gap21x_ns": ("t_p1x_rise", "t_p2x_fall"),
}


def hold_levels(time, phases, start, stop):
    """Lowest p1 and p1e and highest p2, p2x and p2e while en is low."""
    return {"hold_p1": wave.peak(time, phases["p1"], start, stop)[0],
            "hold_p1e": wave.peak(time, phases["p1e"], start, stop)[0],
            "hold_p2": wave.peak(time, phases["p2"], start, stop)[1],
            "hold_p2x": wave.peak(time, phases["p2x"], start, stop)[1],
            "hold_p2e": wave.peak(time, phases["p2e"], start, stop)[1]}


def hold_ok(levels, vdd):
    """1 if p1 and p1e stay above 90 % of vdd and p2, p2x and p2e below 10 %, else 0."""
    high = min(levels["hold_p1"], levels["hold_p1e"]) > 0.9 * vdd
    low = max(levels["hold_p2"], levels["hold_p2x"], levels["hold_p2e"]) < 0.1 * vdd
    return 1 if high and low else 0


def range_high(time, level, vdd):
    """True if the range pin stays above 90 % of vdd over the run, False if below 10 %.

    A pin between the two, or one that moves across either bound, is an error,
    because the bench holds range static.
    """
    low, high = wave.peak(time, level, time[0], time[-1])
    if low > 0.9 * vdd:
        return True
    if high < 0.1 * vdd:
        return False
    raise ValueError(f"range pin between {low:g} V and {high:g} V is neither high nor low")


def switching(high):
    """Names of the phases that switch, with p2x and p2xb only in the high range."""
    return [name for name in PHASES if high or name not in RANGE_PHASES]


def phase_crossings(time, phases, vdd, after):
    """First rise and fall of every given phase through vdd/2 after a given time, as t_NAME_EDGE."""
    return {f"t_{name}_{edge}": wave.crossing(time, values, vdd / 2, edge, after)
            for name, values in phases.items() for edge in ("rise", "fall")}


def pulse_edges(time, phases, vdd, after):
    """Edges of the first p1x pulse after a given time, with p1xb's, and the next fall of p1e.

    In the low range p1x rises with p1 and falls a fixed delay later, and
    hold_x must open before the reset switches do. A pulse that has not
    ended, or no fall of p1e after it, is an error.
    """
    missing = [name for name in ("p1x", "p1xb", "p1e") if name not in phases]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    rise = wave.crossing(time, phases["p1x"], vdd / 2, "rise", after)
    fall = wave.crossing(time, phases["p1x"], vdd / 2, "fall", rise)
    return {"t_p1x_rise": rise, "t_p1x_fall": fall,
            "t_p1xb_fall": wave.crossing(time, phases["p1xb"], vdd / 2, "fall", after),
            "t_p1xb_rise": wave.crossing(time, phases["p1xb"], vdd / 2, "rise", rise),
            "t_release": wave.crossing(time, phases["p1e"], vdd / 2, "fall", fall)}


def pulse_ns(edges):
    """Width of the p1x pulse and its lead over the next fall of p1e, in ns."""
    missing = sorted({"t_p1x_rise", "t_p1x_fall", "t_release"} - set(edges))
    if missing:
        raise ValueError(f"no edge time for {', '.join(missing)}")
    width = edges["t_p1x_fall"] - edges["t_p1x_rise"]
    lead = edges["t_release"] - edges["t_p1x_fall"]
    if width <= 0 or lead <= 0:
        raise ValueError("p1x must rise, then fall, then p1e fall")
    return {"p1x_width_ns": 1e9 * width, "p1x_lead_ns": 1e9 * lead}


def intervals_ns(times, spans):
    """Each named span from its first edge to its second, in ns, from a table of (second, first) edges."""
    return {name: 1e9 * (times[second] - times[first]) for name, (second, first) in spans.items()}


def relations_ns(times):
    """Non-overlap gaps, early-phase leads and strobe placement, in ns."""
    return intervals_ns(times, RELATIONS)


def skew_max_ns(times, pairs=COMPLEMENTS):
    """Largest time between a complement's edge and its true output's, in ns."""
    missing = sorted({name for pair in pairs for name in pair} - set(times))
    if missing or not pairs:
        raise ValueError(f"no edge time for {', '.join(missing) or 'any pair'}")
    return 1e9 * max(abs(times[complement] - times[true]) for complement, true in pairs)


def range_alignment_ns(times):
    """p1x's and p2x's edges after p1's and p2's, and the gaps between p1x and p2x, in ns.

    A negative lag means that the range output is early. The gaps run from
    p1x falling to p2x rising and from p2x falling to p1x rising, so that a
    negative gap means that hold_x and transfer_x overlap.
    """
    missing = sorted({edge for pair in RANGE_RELATIONS.values() for edge in pair} - set(times))
    if missing:
        raise ValueError(f"no edge time for {', '.join(missing)}")
    return intervals_ns(times, RANGE_RELATIONS)


def range_idle_mv(time, phases, supply, start, stop, true):
    """Largest distance of a range output from ground and of its complement from the supply, in mV.

    true names the output (p1x or p2x), and its complement is true + "b".
    """
    missing = [name for name in (true, true + "b") if name not in phases]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    if len(supply) != len(phases[true + "b"]):
        raise ValueError(f"the supply has {len(supply)} points for {len(phases[true + 'b'])}")
    lowest, highest = wave.peak(time, phases[true], start, stop)
    below = [value - rail for value, rail in zip(phases[true + "b"], supply)]
    lowest_b, highest_b = wave.peak(time, below, start, stop)
    return 1e3 * max(abs(lowest), abs(highest), abs(lowest_b), abs(highest_b))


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
    names = ["time", "v(vdd)", "v(range)", "i(vsense)"] + columns
    data = wave.read_wrdata(os.path.join(run_folder(), "phase.txt"), names)
    time = data["time"]
    phases = {name: data[f"v({name})"] for name in PHASES}
    vdd = data["v(vdd)"][0]
    high = range_high(time, data["v(range)"], vdd)
    print(f"phase: {len(time)} points, vdd {vdd:g} V, range {'high' if high else 'low'}")

    # hold while en is low
    levels = hold_levels(time, phases, HOLD_START_S, HOLD_STOP_S)
    report(levels)

    # phase crossings of the first cycle after en rises
    # In the low range p1x is a pulse at the start of p1, and its edges are
    # taken in the order of that pulse.
    active = switching(high)
    times = phase_crossings(time, {name: phases[name] for name in active}, vdd, CYCLE_START_S)
    if not high:
        pulse = pulse_edges(time, phases, vdd, CYCLE_START_S)
        times.update(pulse)
    order = ["t_p1e_fall", "t_p1_fall", "t_p2_rise", "t_p2e_rise", "t_p2e_fall", "t_p2_fall",
             "t_p1e_rise", "t_p1_rise", "t_p1b_rise", "t_p1b_fall", "t_p1eb_rise", "t_p1eb_fall",
             "t_p2b_fall", "t_p2b_rise"]
    order += ["t_p1x_fall", "t_p1x_rise", "t_p1xb_rise", "t_p1xb_fall"]
    if high:
        order += ["t_p2x_rise", "t_p2x_fall", "t_p2xb_fall", "t_p2xb_rise"]
    report({name: times[name] for name in order})

    # every switching edge, 10 % to 90 %
    edges = []
    for name in active:
        rise = transition_s(time, phases[name], vdd, "rise", CYCLE_START_S)
        fall = transition_s(time, phases[name], vdd, "fall", CYCLE_START_S)
        report({"t_rise": rise, "t_fall": fall})
        edges += [rise, fall]

    # supply current over two whole cycles
    idd = wave.average(time, data["i(vsense)"], CYCLE_START_S, CYCLE_STOP_S)
    report({"idd": idd})

    figures = relations_ns(times)
    pairs = COMPLEMENTS + RANGE_COMPLEMENTS if high else COMPLEMENTS + PULSE_COMPLEMENTS
    figures["skew_max_ns"] = skew_max_ns(times, pairs)
    figures["pair_skew_ps"] = 1e3 * figures["skew_max_ns"]
    if high:
        figures.update(range_alignment_ns(times))
    else:
        figures.update(pulse_ns(pulse))

        # check that p2x idles through the whole run and p1x from its pulse to the next p1
        supply = data["v(vdd)"]
        figures["p2x_idle_mv"] = range_idle_mv(time, phases, supply, time[0], time[-1], "p2x")
        rest_stop = wave.crossing(time, phases["p1e"], vdd / 2, "rise", pulse["t_p1x_fall"]) - REST_GUARD_S
        figures["p1x_rest_mv"] = range_idle_mv(time, phases, supply, pulse["t_p1x_fall"] + REST_GUARD_S,
                                               rest_stop, "p1x")
        for name in ("p2x_idle", "p1x_rest"):
            figures[f"{name}_ok"] = 1 if figures[f"{name}_mv"] < 1e3 * 0.1 * vdd else 0
    figures["edge_max_ns"] = 1e9 * max(edges)
    figures["overshoot_mv"] = overshoot_mv(time, phases, data["v(vdd)"], CYCLE_START_S, CYCLE_STOP_S)
    figures["idd_ua"] = 1e6 * idd
    figures["hold_ok"] = hold_ok(levels, vdd)
    figures["rows"] = len(time)
    report(figures)


if __name__ == "__main__":
    main_guard(main)
