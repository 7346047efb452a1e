"""Sensitivity, supply power, excitation edges and oxide stress of the channel."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import average, crossing, edge_time, peak, value_at

WAVE_FILE = "channel_wave.txt"
OXIDE_FILE = "channel_oxide_wave.txt"
SAMPLE_EDGES = (3, 6)

# Windows in clock periods from the start of the run
LAST_CYCLE = 5
EDGES_AFTER = 4.25
CHECK_DELAY = 200e-9
FINAL_LEAD = 2e-9
VIC_BEFORE = 1e-9
VIC_AFTER = 100e-9

DUT = "xbench.xdut"
WAVE_VECTORS = ["v(sample)", "v(outp)", "v(outn)", "v(stp)", "v(stn)", "v(vdd)", "v(dcff)",
                "i(vsupply)", "i(vvr)", "v(xbench.vr)", "v(mass)", f"v({DUT}.ref)",
                f"v({DUT}.p1)", f"v({DUT}.p1e)", f"v({DUT}.p2)"]

# Oxide pairs
# The node pairs are those of the switch_ron and driver testbenches. "ground"
# is 0 V and "supply" is vdd.
SWITCH_PAIRS = [
    ("gate", "a"), ("gate", "b"), ("gate", "bottom"), ("gate", "lift"), ("gate", "supply"),
    ("lift", "top"),
    ("clkb", "a"), ("clkb", "b"), ("clkb", "bottom"), ("clkb", "release"), ("clkb", "ground"),
    ("clk", "b"), ("clk", "lift"), ("clk", "bottom"), ("clk", "release"), ("clk", "supply"),
    ("supply", "release"),
    ("pump_a", "supply"), ("pump_a", "top"), ("pump_a", "pump_b"), ("pump_b", "supply"),
]
DRIVER_PAIRS = [
    ("in", "inb"), ("in", "ground"), ("in", "supply"), ("in", "down"), ("in", "down_mid"),
    ("up_seen", "down"), ("up_seen", "ground"), ("up_seen", "down_mid"),
    ("inb", "up"), ("inb", "ground"), ("inb", "up_mid"), ("inb", "supply"),
    ("down_seen", "up"), ("down_seen", "ground"), ("down_seen", "up_mid"),
    ("up", "upb"), ("up", "ground"), ("up", "supply"), ("up", "up_delay"), ("up", "lift"),
    ("up", "out"), ("up", "release"),
    ("up_delay", "up_seen"), ("up_delay", "ground"), ("up_delay", "supply"),
    ("down", "down_delay"), ("down", "ground"), ("down", "supply"), ("down", "out"),
    ("down_delay", "down_seen"), ("down_delay", "ground"), ("down_delay", "supply"),
    ("gate", "vr"), ("gate", "out"), ("gate", "lift"),
    ("supply", "gate"), ("supply", "release"), ("supply", "pump_a"), ("supply", "pump_b"),
    ("pump_b", "pump_a"), ("pump_a", "top"), ("lift", "top"),
    ("upb", "release"), ("upb", "ground"),
]

# Switch and driver terminals
SWITCHES = {
    "reset_p": ("v(outn)", "v(stp)", f"v({DUT}.p1e)", f"v({DUT}.p1eb)"),
    "reset_n": ("v(outp)", "v(stn)", f"v({DUT}.p1e)", f"v({DUT}.p1eb)"),
    "hold_p": ("v(xbench.vcm)", f"v({DUT}.c2p)", f"v({DUT}.p1)", f"v({DUT}.p1b)"),
    "hold_n": ("v(xbench.vcm)", f"v({DUT}.c2n)", f"v({DUT}.p1)", f"v({DUT}.p1b)"),
    "transfer_p": ("v(outn)", f"v({DUT}.c2p)", f"v({DUT}.p2)", f"v({DUT}.p2b)"),
    "transfer_n": ("v(outp)", f"v({DUT}.c2n)", f"v({DUT}.p2)", f"v({DUT}.p2b)"),
    "hold_xp": ("v(xbench.vcm)", f"v({DUT}.c2xp)", f"v({DUT}.p1x)", f"v({DUT}.p1xb)"),
    "hold_xn": ("v(xbench.vcm)", f"v({DUT}.c2xn)", f"v({DUT}.p1x)", f"v({DUT}.p1xb)"),
    "transfer_xp": ("v(outn)", f"v({DUT}.c2xp)", f"v({DUT}.p2x)", f"v({DUT}.p2xb)"),
    "transfer_xn": ("v(outp)", f"v({DUT}.c2xn)", f"v({DUT}.p2x)", f"v({DUT}.p2xb)"),
}
SWITCH_INNER = ["gate", "top", "bottom", "lift", "release", "pump_a", "pump_b"]
DRIVERS = {
    "mass": (f"v({DUT}.p1b)", "v(mass)"),
    "ref": (f"v({DUT}.p1)", f"v({DUT}.ref)"),
}
DRIVER_INNER = ["inb", "down", "down_mid", "up", "up_mid", "upb", "up_delay", "up_seen",
                "down_delay", "down_seen", "gate", "top", "lift", "release", "pump_a", "pump_b"]


def sensitivity_mv_ff(capacitances, outputs):
    """Slope between the samples at the lowest and the highest dC, in mV/fF."""
    if len(capacitances) != len(outputs) or len(capacitances) < 2:
        raise ValueError("need at least two samples")
    low = capacitances.index(min(capacitances))
    high = capacitances.index(max(capacitances))
    if capacitances[high] == capacitances[low]:
        raise ValueError("the samples have no span of dC")
    return 1e3 * (outputs[high] - outputs[low]) / (capacitances[high] - capacitances[low])


def power_mw(supplies):
    """Power delivered by sources, in mW, from (volts, average current) pairs.

    ngspice gives a source's current as flowing into its positive terminal,
    so a source that delivers power shows a negative current.
    """
    if not supplies:
        raise ValueError("no supplies")
    return 1e3 * sum(-volts * current for volts, current in supplies)


def oxide_excess_mv(oxides, supplies):
    """Largest gate-oxide voltage less the supply, in mV, from (volts, vdd) rows of every block."""
    if len(oxides) != len(supplies) or not oxides:
        raise ValueError("need one supply for each oxide voltage")
    return 1e3 * max(oxide - supply for oxide, supply in zip(oxides, supplies))


def switch_nodes(name):
    """Vector of every terminal of one channel switch, by its role in the pair list."""
    a, b, clk, clkb = SWITCHES[name]
    nodes = {"a": a, "b": b, "clk": clk, "clkb": clkb, "supply": "v(vdd)"}
    nodes.update({inner: f"v({DUT}.x{name}.{inner})" for inner in SWITCH_INNER})
    return nodes


def driver_nodes(name):
    """Vector of every terminal of one excitation driver, by its role in the pair list."""
    source, out = DRIVERS[name]
    nodes = {"in": source, "out": out, "vr": "v(xbench.vr)", "supply": "v(vdd)"}
    nodes.update({inner: f"v({DUT}.xdrive_{name}.{inner})" for inner in DRIVER_INNER})
    return nodes


def oxide_peak(time, waves, pairs, start, stop):
    """Largest |v1 - v2| over the pairs, at the points inside [start, stop].

    waves maps every role in pairs to a waveform, except "ground", which is
    0 V. Only simulated points count; no point is interpolated.
    """
    if not start < stop:
        raise ValueError("the window must have a length")
    missing = sorted({role for pair in pairs for role in pair if role != "ground"} - set(waves))
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    inside = [k for k, t in enumerate(time) if start <= t <= stop]
    if not inside:
        raise ValueError(f"no point between {start:g} and {stop:g}")
    worst = 0.0
    for first, second in pairs:
        one = waves[first]
        other = waves[second] if second != "ground" else None
        for k in inside:
            stress = abs(one[k] - (other[k] if other is not None else 0.0))
            worst = max(worst, stress)
    return worst


def excitation_edges(time, waves, level, reference, after):
    """Phase edges, drive edges, drive error and input common-mode excursion of one cycle.

    waves holds "p1", "p1e", "p2", "sample", "mass", "ref", "stp" and "stn".
    level is the logic threshold and reference the settled drive level (vr).
    Every edge is the first after the given time. Times are in s, levels in V.
    """
    def first(name, edge, threshold):
        return crossing(time, waves[name], threshold, edge, after)

    low, high, mid = 0.1 * reference, 0.9 * reference, 0.5 * reference
    figures = {
        "tp1fall": first("p1", "fall", level),
        "tp1efall": first("p1e", "fall", level),
        "tp2rise": first("p2", "rise", level),
        "tp2fall": first("p2", "fall", level),
        "tsamplefall": first("sample", "fall", level),
        "mass_rise": edge_time(time, waves["mass"], low, high, "rise", after),
        "ref_fall": edge_time(time, waves["ref"], low, high, "fall", after),
        "tmass": first("mass", "rise", mid),
        "tref": first("ref", "fall", mid),
    }

    check = figures["tp1fall"] + CHECK_DELAY
    final = figures["tp2fall"] - FINAL_LEAD
    for name in ("mass", "ref"):
        figures[f"{name}_check"] = value_at(time, waves[name], check)
        figures[f"{name}_final"] = value_at(time, waves[name], final)

    vic = strobe.common_mode(waves["stp"], waves["stn"])
    start = figures["tp1efall"] - VIC_BEFORE
    stop = figures["tp2rise"] + VIC_AFTER
    figures["vic_before"] = value_at(time, vic, start)
    figures["vic_low"], figures["vic_high"] = peak(time, vic, start, stop)
    return figures


def edge_figures(edges):
    """The judged figures, in ns, uV and mV, from the raw edges of excitation_edges."""
    mass_error = abs(edges["mass_check"] - edges["mass_final"])
    ref_error = abs(edges["ref_check"] - edges["ref_final"])
    excursion = max(abs(edges["vic_high"] - edges["vic_before"]),
                    abs(edges["vic_low"] - edges["vic_before"]))
    return {
        "mass_rise_ns": edges["mass_rise"] * 1e9,
        "ref_fall_ns": edges["ref_fall"] * 1e9,
        "edge_skew_ns": (edges["tmass"] - edges["tref"]) * 1e9,
        "drive_err_uv": max(mass_error, ref_error) * 1e6,
        "vicm_excursion_mv": excursion * 1e3,
        "strobe_lead_ns": (edges["tp2fall"] - edges["tsamplefall"]) * 1e9,
        "gap12_ns": (edges["tp2rise"] - edges["tp1fall"]) * 1e9,
    }


def main():
    folder = run_folder()
    wave = strobe.read_run(folder, WAVE_FILE, WAVE_VECTORS)
    time = wave["time"]
    print(f"channel: {len(time)} points in {WAVE_FILE}")

    # sample at the strobe falls
    level = strobe.strobe_level(wave["v(vdd)"])
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    figures = {}
    capacitances, outputs = [], []
    for edge in SAMPLE_EDGES:
        when, output = strobe.sample(time, wave["v(sample)"], vod, level, edge)
        figures[f"tsample{edge}"] = when
        figures[f"vod{edge}"] = output
        capacitances.append(value_at(time, wave["v(dcff)"], when))
        outputs.append(output)
        print(f"channel: strobe fall {edge} at {when * 1e6:.4f} us, dC {capacitances[-1]:g} fF")

    # average supply currents over the last cycle
    period = strobe.clock_period(time, wave["v(sample)"], level)
    last_cycle = (LAST_CYCLE * period, (LAST_CYCLE + 1) * period)
    figures["period_us"] = period * 1e6
    supply = wave["v(vdd)"][0]
    reference = wave["v(xbench.vr)"][-1]
    figures["idd"] = average(time, wave["i(vsupply)"], *last_cycle)
    figures["ivr"] = average(time, wave["i(vvr)"], *last_cycle)

    # find the excitation edges of the last cycle
    roles = {"p1": f"v({DUT}.p1)", "p1e": f"v({DUT}.p1e)", "p2": f"v({DUT}.p2)",
             "sample": "v(sample)", "mass": "v(mass)", "ref": f"v({DUT}.ref)",
             "stp": "v(stp)", "stn": "v(stn)"}
    edges = excitation_edges(time, {role: wave[name] for role, name in roles.items()},
                             level, reference, EDGES_AFTER * period)
    figures.update(edges)
    figures.update(edge_figures(edges))

    # take the oxide maxima of every block
    blocks = {name: switch_nodes(name) for name in SWITCHES}
    blocks.update({f"drive_{name}": driver_nodes(name) for name in DRIVERS})
    vectors = sorted({node for nodes in blocks.values() for node in nodes.values()})
    oxide_wave = strobe.read_run(folder, OXIDE_FILE, vectors)
    oxides = []
    for name, nodes in blocks.items():
        pairs = SWITCH_PAIRS if name in SWITCHES else DRIVER_PAIRS
        waves = {role: oxide_wave[vector] for role, vector in nodes.items()}
        oxides.append(oxide_peak(oxide_wave["time"], waves, pairs, *last_cycle))
        print(f"channel: oxide of {name} {oxides[-1]:.4f} V")

    figures["sens_mv_ff"] = sensitivity_mv_ff(capacitances, outputs)
    figures["power_mw"] = power_mw([(supply, figures["idd"]), (reference, figures["ivr"])])
    figures["oxide_excess_mv"] = oxide_excess_mv(oxides, [supply] * len(oxides))
    report(figures)


if __name__ == "__main__":
    main_guard(main)
