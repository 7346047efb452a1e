"""Settling error after a full-scale step."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import value_at, window

WAVE_FILE = "settle_wave.txt"
STEPS = 3
FIRST_EDGE = 4
EDGES_PER_STEP = 2


def settle_err_pct(first_samples, references, full_scale):
    """Largest difference between a first sample and its settled reference, in % FS."""
    if len(first_samples) != len(references) or not first_samples:
        raise ValueError("need one reference for every first sample")
    if full_scale == 0:
        raise ValueError("the full-scale output is zero")
    return 100.0 * max(abs(s - r) for s, r in zip(first_samples, references)) / abs(full_scale)


def full_scale(capacitances, references):
    """Settled output at the most positive dC, which must be above zero."""
    if len(capacitances) != len(references) or not capacitances:
        raise ValueError("need one reference for every dC")
    top = max(capacitances)
    if top <= 0:
        raise ValueError("no step to a positive dC, so no full scale")
    return references[capacitances.index(top)]


def step_samples(time, strobe_wave, vod, capacitance, level):
    """One row a step: the first normal sample after it and the stretched sample after that.

    A row holds the strobe edges, their times, dC and both outputs.
    """
    rows = []
    for step in range(STEPS):
        first_edge = FIRST_EDGE + EDGES_PER_STEP * step
        reference_edge = first_edge + 1
        first_time, first = strobe.sample(time, strobe_wave, vod, level, first_edge)
        reference_time, reference = strobe.sample(time, strobe_wave, vod, level, reference_edge)
        rows.append({"first_edge": first_edge, "tfirst": first_time, "treference": reference_time,
                     "dc_ff": value_at(time, capacitance, first_time),
                     "vfirst": first, "vreference": reference})
    return rows


def worst_step(rows):
    """Index of the step with the largest settling error."""
    if not rows:
        raise ValueError("no steps")
    errors = [abs(row["vfirst"] - row["vreference"]) for row in rows]
    return errors.index(max(errors))


def read_steps(folder):
    wave = strobe.read_run(folder, WAVE_FILE, ["v(sample)", "v(outp)", "v(outn)", "v(vdd)", "v(dcff)"])
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    level = strobe.strobe_level(wave["v(vdd)"])
    rows = step_samples(wave["time"], wave["v(sample)"], vod, wave["v(dcff)"], level)
    return wave, vod, level, rows


def samples(folder):
    """dC in fF, first sample and settled reference in V, one entry a step, from a run folder."""
    _, _, _, rows = read_steps(folder)
    return ([row["dc_ff"] for row in rows], [row["vfirst"] for row in rows],
            [row["vreference"] for row in rows])


def step_wave(folder):
    """Time in s and differential output in V through the step that sets the settling figure.

    The record runs from the strobe fall before the step to the first sample
    after it, so it holds the reset phase in which dC steps and the whole
    transfer phase that the figure judges.
    """
    wave, vod, level, rows = read_steps(folder)
    row = rows[worst_step(rows)]
    start = strobe.strobe_time(wave["time"], wave["v(sample)"], level, row["first_edge"] - 1)
    return window(wave["time"], vod, start, row["tfirst"])


def main():
    folder = run_folder()
    _, _, _, rows = read_steps(folder)
    capacitances = [row["dc_ff"] for row in rows]
    references = [row["vreference"] for row in rows]
    scale = full_scale(capacitances, references)
    print(f"settle: {len(rows)} steps, full scale {scale:.6g} V at {max(capacitances):g} fF")

    # print each step's samples as the bench did
    for row in rows:
        print(f"settle: step to {row['dc_ff']:g} fF")
        report({name: row[name] for name in ("tfirst", "treference", "vfirst", "vreference")})
    report({"settle_err_pct": settle_err_pct([row["vfirst"] for row in rows], references, scale)})


if __name__ == "__main__":
    main_guard(main)
