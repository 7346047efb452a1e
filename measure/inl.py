"""Integral nonlinearity against the endpoint line."""

from measure.table import main_guard, read_table, report, run_folder
import os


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


def main():
    path = os.path.join(run_folder(), "inl_samples.txt")
    table = read_table(path, ["dc_ff", "vod_v"])
    print(f"inl: {len(table['dc_ff'])} points from {path}")
    report({"inl_pct": inl_pct(table["dc_ff"], table["vod_v"])})


if __name__ == "__main__":
    main_guard(main)
