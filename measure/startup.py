"""Clock cycles from power-up to a valid sample."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import value_at

WAVE_FILE = "startup_wave.txt"
CYCLES = 28

# Sample window of a cycle, in clock periods from its end
SEARCH_FROM = 0.75
SAMPLE_BY = 0.05


def cycles_to_valid(outputs, common_modes, vcm, fraction=1e-3, cm_window=0.01):
    """First cycle from which every sample is valid, counted from 1.

    A sample is valid when it lies within fraction * |final| of the final
    sample and its output common mode within cm_window of vcm. When not even
    the last sample is valid, the count is one more than the cycles run.
    """
    if len(outputs) != len(common_modes) or len(outputs) < 2:
        raise ValueError("need at least two cycles of output and common mode")
    final = outputs[-1]
    if final == 0:
        raise ValueError("the final output is zero")
    first_valid = len(outputs) + 1
    for index in range(len(outputs) - 1, -1, -1):
        valid = (abs(outputs[index] - final) <= fraction * abs(final)
                 and abs(common_modes[index] - vcm) <= cm_window)
        if not valid:
            break
        first_valid = index + 1
    return first_valid


def cycle_samples(time, strobe_wave, vod, vocm, level, period, cycles=CYCLES):
    """One row a cycle: (strobe time or None, output, common mode, taken).

    Cycle k looks for the first strobe fall after (k - 0.75) periods, inside
    its p1. A fall later than (k + 0.05) periods belongs to a later cycle, and a cycle
    without a fall of its own gets an invalid sample of 0 V with a common
    mode of 0 V, as does a run whose strobe never falls at all.
    """
    rows = []
    for cycle in range(1, cycles + 1):
        after = period * (cycle - SEARCH_FROM)
        try:
            when = strobe.strobe_time(time, strobe_wave, level, 1, after)
        except ValueError:
            rows.append((None, 0.0, 0.0, False))
            continue
        if when < period * (cycle + SAMPLE_BY):
            rows.append((when, value_at(time, vod, when), value_at(time, vocm, when), True))
        else:
            rows.append((when, 0.0, 0.0, False))
    return rows


def main():
    folder = run_folder()
    wave = strobe.read_run(folder, WAVE_FILE, ["v(sample)", "v(outp)", "v(outn)", "v(vdd)", "v(xbench.vcm)"])
    time = wave["time"]
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    vocm = strobe.common_mode(wave["v(outp)"], wave["v(outn)"])

    # judge the strobe against the settled supply, since vdd ramps from 0 V
    level = wave["v(vdd)"][-1] / 2
    if level <= 0:
        raise ValueError("the supply never rises")
    vcm = wave["v(xbench.vcm)"][-1]
    period = strobe.clock_period(time, wave["v(sample)"], level)
    print(f"startup: clock period {period * 1e6:g} us")
    rows = cycle_samples(time, wave["v(sample)"], vod, vocm, level, period)

    # print each cycle's sample as the bench did
    for cycle, (when, output, mode, taken) in enumerate(rows, start=1):
        if when is None:
            print(f"startup: cycle {cycle} has no strobe fall, invalid sample")
            continue
        report({"tsample": when})
        if taken:
            report({"vodk": output, "vocmk": mode})
        else:
            print(f"startup: cycle {cycle} has no strobe fall of its own, invalid sample")
    outputs = [output for _, output, _, _ in rows]
    print(f"startup: {len(rows)} cycles, final output {outputs[-1]:.6g} V")
    report({"cycles": cycles_to_valid(outputs, [mode for _, _, mode, _ in rows], vcm)})


if __name__ == "__main__":
    main_guard(main)
