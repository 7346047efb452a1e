"""Integral nonlinearity against the endpoint line."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import value_at

WAVE_FILE = "inl_wave.txt"
POINTS = 11
FIRST_EDGE = 4
EDGES_PER_POINT = 1


def inl_pct(capacitances, outputs):
    """Largest distance from the endpoint line, in % of the output at the largest dC.

    Full scale is the output at the most positive dC, not the span, so a
    sweep of -200 fF to +200 fF is judged against the +200 fF output.
    """
    if len(capacitances) != len(outputs):
        raise ValueError("capacitances and outputs differ in length")
    if len(capacitances) < 3:
        raise ValueError("an INL needs at least three points")
    points = sorted(zip(capacitances, outputs))
    (c_low, v_low), (c_high, v_high) = points[0], points[-1]
    if c_high == c_low:
        raise ValueError("the sweep has no span")
    if len({c for c, _ in points}) != len(points):
        raise ValueError("a dC value is repeated")
    full_scale = abs(v_high)
    if full_scale == 0:
        raise ValueError("the full-scale output is zero")
    slope = (v_high - v_low) / (c_high - c_low)
    worst = max(abs(v - (v_low + slope * (c - c_low))) for c, v in points)
    return 100.0 * worst / full_scale


def sweep_samples(time, strobe_wave, vod, capacitance, level):
    """(edge, time, dC, output) of the last sample of every sweep point.

    Each point holds for EDGES_PER_POINT strobe falls after the first, and its
    last sample is the fall before the next step of dC.
    """
    rows = []
    for point in range(POINTS):
        edge = FIRST_EDGE + EDGES_PER_POINT * point
        when, output = strobe.sample(time, strobe_wave, vod, level, edge)
        rows.append((edge, when, value_at(time, capacitance, when), output))
    return rows


def read_sweep(folder):
    wave = strobe.read_run(folder, WAVE_FILE, ["v(sample)", "v(outp)", "v(outn)", "v(vdd)", "v(dcff)"])
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    level = strobe.strobe_level(wave["v(vdd)"])
    return sweep_samples(wave["time"], wave["v(sample)"], vod, wave["v(dcff)"], level)


def samples(folder):
    """dC in fF and differential output in V of the sweep in a run folder."""
    rows = read_sweep(folder)
    return [dc for _, _, dc, _ in rows], [output for _, _, _, output in rows]


def main():
    folder = run_folder()
    rows = read_sweep(folder)
    print(f"inl: {len(rows)} points from {WAVE_FILE}")

    # print each sample as the bench did
    for edge, when, dc, output in rows:
        print(f"inl: strobe fall {edge}, dC {dc:g} fF")
        report({"tsample": when, "vodk": output})
    report({"inl_pct": inl_pct([dc for _, _, dc, _ in rows], [v for _, _, _, v in rows])})


if __name__ == "__main__":
    main_guard(main)
