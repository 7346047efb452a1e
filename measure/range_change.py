"""Samples lost at a change of range."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import crossings, value_at

WAVE_FILE = "range_change_wave.txt"
TOLERANCE = 1e-3
FULL_SCALE_FF = {0: 200.0, 1: 400.0}


def invalid_after_changes(ranges, outputs, full_scales, tolerance=TOLERANCE):
    """Invalid samples after each change of range, one count a change.

    ranges holds the range at each sample (0 or 1) and full_scales the
    full-scale output of each range. The last sample before the next change,
    or of the run, is the settled output of its range, and a sample is valid
    within tolerance times that range's full scale of it.
    """
    if not len(ranges) == len(outputs) or len(outputs) < 2:
        raise ValueError("need one range for every sample, and two samples")
    if any(level not in (0, 1) for level in ranges):
        raise ValueError("a range must be 0 or 1")
    starts = [k for k in range(1, len(ranges)) if ranges[k] != ranges[k - 1]]
    if not starts:
        raise ValueError("the range never changes")
    counts = []
    for start, stop in zip(starts, starts[1:] + [len(ranges)]):
        if stop - start < 2:
            raise ValueError(f"the change at sample {start + 1} is followed by no settled sample")
        settled = outputs[stop - 1]
        limit = tolerance * abs(full_scales[ranges[start]])
        if limit == 0:
            raise ValueError("a full-scale output is zero")
        counts.append(sum(1 for value in outputs[start:stop - 1] if abs(value - settled) > limit))
    return counts


def main():
    folder = run_folder()
    wave = strobe.read_run(folder, WAVE_FILE, ["v(sample)", "v(outp)", "v(outn)", "v(vdd)", "v(dcff)",
                                                "v(xbench.range)"])
    time = wave["time"]
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    level = strobe.strobe_level(wave["v(vdd)"])

    # sample at every strobe fall, with the range then in force
    falls = crossings(time, wave["v(sample)"], level, "fall")
    if not falls:
        raise ValueError("the strobe never falls")
    outputs = [value_at(time, vod, when) for when in falls]
    ranges = [int(value_at(time, wave["v(xbench.range)"], when) > level) for when in falls]
    capacitance = value_at(time, wave["v(dcff)"], falls[-1])
    print(f"range_change: {len(falls)} samples at {capacitance:g} fF")
    for index, (when, output, setting) in enumerate(zip(falls, outputs, ranges), start=1):
        print(f"range_change: sample {index} at {when * 1e6:.4f} us, range {setting}, {output * 1e3:.4f} mV")

    # scale each range's last sample to its full scale
    full_scales = {}
    for setting, full_scale_ff in FULL_SCALE_FF.items():
        last = max((k for k, value in enumerate(ranges) if value == setting), default=None)
        if last is None:
            raise ValueError(f"no sample at range {setting}")
        full_scales[setting] = outputs[last] * full_scale_ff / capacitance
    counts = invalid_after_changes(ranges, outputs, full_scales)
    for start, count in zip((k + 1 for k in range(1, len(ranges)) if ranges[k] != ranges[k - 1]), counts):
        print(f"range_change: {count} invalid samples from sample {start}")
    report({"invalid_samples": max(counts)})


if __name__ == "__main__":
    main_guard(main)
