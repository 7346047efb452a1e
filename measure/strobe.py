"""Channel output at the sample strobe."""

import os

from measure.wave import crossing, crossings, read_wrdata, value_at


def read_run(folder, name, vectors):
    """Time and the named vectors of one wrdata file of a run."""
    return read_wrdata(os.path.join(folder, name), ["time"] + list(vectors))


def differential(positive, negative):
    """Point-by-point difference of two waveforms on one time scale."""
    if len(positive) != len(negative):
        raise ValueError("the two waveforms differ in length")
    return [p - n for p, n in zip(positive, negative)]


def common_mode(positive, negative):
    """Point-by-point mean of two waveforms on one time scale."""
    if len(positive) != len(negative):
        raise ValueError("the two waveforms differ in length")
    return [(p + n) / 2 for p, n in zip(positive, negative)]


def strobe_level(supply):
    """Strobe threshold, half the supply at the first point of the run."""
    if not supply or supply[0] <= 0:
        raise ValueError("no positive supply at the start of the run")
    return supply[0] / 2


def strobe_time(time, strobe, level, count, after=0.0):
    """Time of the count-th strobe fall through level after a given time."""
    return crossing(time, strobe, level, "fall", after, count)


def sample(time, strobe, output, level, count, after=0.0):
    """Time and output value at the count-th strobe fall."""
    when = strobe_time(time, strobe, level, count, after)
    return when, value_at(time, output, when)



def clock_period(time, strobe, level, cycles=4):
    """Clock period from the last strobe falls of a run, to the nearest ns.

    The strobe falls once a cycle at the same point of it once the channel
    runs, and every bench runs a whole number of nanoseconds a cycle.
    """
    falls = crossings(time, strobe, level, "fall")
    if cycles < 1 or len(falls) < cycles + 1:
        raise ValueError(f"{len(falls)} strobe falls give no period over {cycles} cycles")
    period = round((falls[-1] - falls[-1 - cycles]) / cycles * 1e9) / 1e9
    if period <= 0:
        raise ValueError("the strobe gives no period")
    return period
