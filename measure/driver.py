"""excitation_driver edges, skew, settling, oxide stress and overlap."""

import os

from measure import trace, wave
from measure.table import main_guard, report, run_folder

DRIVERS = ["mass", "ref"]
INNER_NODES = ["inb", "upb", "up", "down", "up_mid", "down_mid", "up_seen", "down_seen",
               "up_delay", "down_delay", "gate", "lift", "release", "pump_a", "pump_b", "top"]
PIN_CURRENTS = ["i(vsense_{})", "i(vsense_{}_out)", "i(vsense_{}_vss)"]

# p1 falls near 4 us and rises near 5 us
FIRST_S = (3.9e-6, 4.9e-6)
FIRST_START_S = (3.9e-6, 3.95e-6)
FIRST_END_S = (4.85e-6, 4.9e-6)
SECOND_START_S = 4.9e-6
SECOND_END_START_S = 5.95e-6
OXIDE_START_S = 3.9e-6
BAND = 1e-4

# device terminals that share a gate oxide
# The names in, out and vr are the driver's own ports, supply is vdd and None is ground.
OXIDE_PAIRS = [
    ("in", "inb"), ("in", None), ("in", "supply"), ("in", "down"), ("in", "down_mid"),
    ("up_seen", "down"), ("up_seen", None), ("up_seen", "down_mid"),
    ("inb", "up"), ("inb", None), ("inb", "up_mid"), ("inb", "supply"),
    ("down_seen", "up"), ("down_seen", None), ("down_seen", "up_mid"),
    ("up", "upb"), ("up", None), ("up", "supply"), ("up", "up_delay"), ("up", "lift"),
    ("up", "out"), ("up", "release"),
    ("up_delay", "up_seen"), ("up_delay", None), ("up_delay", "supply"),
    ("down", "down_delay"), ("down", None), ("down", "supply"), ("down", "out"),
    ("down_delay", "down_seen"), ("down_delay", None), ("down_delay", "supply"),
    ("gate", "vr"), ("gate", "out"), ("gate", "lift"),
    ("supply", "gate"), ("supply", "release"), ("supply", "pump_a"), ("supply", "pump_b"),
    ("pump_b", "pump_a"), ("pump_a", "top"), ("lift", "top"),
    ("upb", "release"), ("upb", None),
]


def crossing_in(time, values, level, edge, start, stop):
    """First crossing inside [start, stop]. A crossing that comes only later is an error."""
    found = wave.crossing(time, values, level, edge, start)
    if found > stop:
        raise ValueError(f"the first {edge} through {level:g} after {start:g} comes after {stop:g}")
    return found


def edges(time, mass, ref, in_mass, in_ref, vdd, end):
    """Edge times, levels and input crossings of both drivers over both clock edges."""
    first_start, first_stop = FIRST_S
    half = vdd / 2
    mass_high = wave.average(time, mass, *FIRST_END_S)
    ref_before = wave.average(time, ref, *FIRST_START_S)
    ref_high = wave.average(time, ref, SECOND_END_START_S, end)
    points = {
        "mass_high": mass_high,
        "ref_low": wave.average(time, ref, *FIRST_END_S),
        "mass_low": wave.average(time, mass, SECOND_END_START_S, end),
        "ref_high": ref_high,
        "mass_in": crossing_in(time, in_mass, half, "rise", first_start, first_stop),
        "ref_in": crossing_in(time, in_ref, half, "fall", first_start, first_stop),
        "mass_in_2": crossing_in(time, in_mass, half, "fall", SECOND_START_S, end),
        "ref_in_2": crossing_in(time, in_ref, half, "rise", SECOND_START_S, end),
    }

    # p1 falls: mass rises, ref falls
    for share in (10, 50, 90):
        points[f"mass_{share}"] = crossing_in(time, mass, share / 100 * mass_high, "rise", first_start, first_stop)
        points[f"ref_{share}"] = crossing_in(time, ref, share / 100 * ref_before, "fall", first_start, first_stop)

    # p1 rises: mass falls, ref rises
    for share in (10, 90):
        points[f"mass_f{share}"] = crossing_in(time, mass, share / 100 * mass_high, "fall", SECOND_START_S, end)
        points[f"ref_r{share}"] = crossing_in(time, ref, share / 100 * ref_high, "rise", SECOND_START_S, end)
    return points


def timing_ns(points):
    """Worst 10 % to 90 % rise and fall of both drivers, and mass against ref at 50 %, in ns."""
    rise = max(points["mass_90"] - points["mass_10"], points["ref_r90"] - points["ref_r10"])
    fall = max(points["ref_10"] - points["ref_90"], points["mass_f10"] - points["mass_f90"])
    return {"rise_ns": 1e9 * rise, "fall_ns": 1e9 * fall,
            "skew_ns": 1e9 * (points["mass_50"] - points["ref_50"])}


def settle_ns(time, mass, ref, points, vr, end):
    """Worst time from an input crossing until the output stays within 0.01 % of vr, in ns."""
    band = BAND * vr
    first_start, first_stop = FIRST_S
    cases = [
        (mass, points["mass_high"], first_start, first_stop, points["mass_in"]),
        (ref, points["ref_low"], first_start, first_stop, points["ref_in"]),
        (mass, points["mass_low"], SECOND_START_S, end, points["mass_in_2"]),
        (ref, points["ref_high"], SECOND_START_S, end, points["ref_in_2"]),
    ]
    return 1e9 * max(trace.settling_time(time, values, final, band, start, stop) - reference
                     for values, final, start, stop, reference in cases)


def shoot_through_ua(from_vr, to_out, to_vss):
    """Largest current that can pass through both switches of a driver at once, in uA.

    The drawn cell's devices are renamed, so the bench senses the pins. The
    pull-down carries at most what vr delivers beyond the out pin, and at most
    what leaves the vss pin. Both also hold other currents of the cell (the
    bootstrap's and the logic's), so the figure is an upper bound.
    """
    if not len(from_vr) == len(to_out) == len(to_vss) or not from_vr:
        raise ValueError("need one out and one vss current for each vr current")
    return 1e6 * max(min(a, a - b, c) for a, b, c in zip(from_vr, to_out, to_vss))


def main():
    folder = run_folder()
    names = ["time", "v(vdd)", "v(vr)"]
    for driver in DRIVERS:
        names += [name.format(driver) for name in PIN_CURRENTS]
    common = wave.read_wrdata(os.path.join(folder, "driver.txt"), names)
    time = common["time"]
    end = time[-1]
    vdd = common["v(vdd)"][0]
    vr = common["v(vr)"][-1]
    print(f"driver: {len(time)} points, vdd {vdd:g} V, vr {vr:g} V")

    # read each driver's nodes
    nodes = {}
    for driver in DRIVERS:
        columns = [f"v(in_{driver})", f"v({driver})", f"v(vr_{driver})"] + \
            [f"v(x{driver}.{node})" for node in INNER_NODES]
        data = wave.read_wrdata(os.path.join(folder, f"driver_{driver}.txt"), ["time"] + columns)
        if data["time"] != time:
            raise ValueError(f"driver_{driver}.txt has another time scale")
        named = {"in": data[columns[0]], "out": data[columns[1]], "vr": data[columns[2]],
                 "supply": common["v(vdd)"]}
        named.update({node: data[f"v(x{driver}.{node})"] for node in INNER_NODES})
        nodes[driver] = named

    # edges, skew and settling
    points = edges(time, nodes["mass"]["out"], nodes["ref"]["out"], nodes["mass"]["in"], nodes["ref"]["in"],
                   vdd, end)
    figures = timing_ns(points)
    figures["settle_ns"] = settle_ns(time, nodes["mass"]["out"], nodes["ref"]["out"], points, vr, end)

    # gate-oxide stress over the last two edges
    figures["oxide_max_v"] = max(trace.largest_difference(time, nodes[driver], OXIDE_PAIRS, OXIDE_START_S)
                                 for driver in DRIVERS)
    figures["vdd_v"] = vdd

    # overlap of the two switches
    figures["shoot_ua"] = max(shoot_through_ua(*(common[name.format(driver)] for name in PIN_CURRENTS))
                              for driver in DRIVERS)
    report(figures)


if __name__ == "__main__":
    main_guard(main)
