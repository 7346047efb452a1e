"""Arithmetic on bench waveforms."""

import cmath
import math

from measure import wave


def integral(time, values):
    """Running trapezoid integral from the first point, as ngspice's integ gives it."""
    wave.check_waveform(time, values)
    total = [0.0]
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        total.append(total[-1] + (t1 - t0) * (v0 + v1) / 2)
    return total


def area(time, values, start, stop):
    """Trapezoid integral over [start, stop], with both ends interpolated."""
    return wave.average(time, values, start, stop) * (stop - start)


def first_crossing(scale, values, level, after=-math.inf):
    """First crossing of level in either direction after a given point, as a bare ngspice when finds it."""
    found = [point for edge in ("rise", "fall")
             for point in wave.crossings(scale, values, level, edge) if point > after]
    if not found:
        raise ValueError(f"no crossing of {level:g} after {after:g}")
    return min(found)


def unwrapped_phase(values):
    """Phase in radians, kept continuous from the first point as ngspice's cph keeps it."""
    if not values:
        raise ValueError("no values")
    phases = [cmath.phase(values[0])]
    for value in values[1:]:
        phase = cmath.phase(value)
        phases.append(phase - 2 * math.pi * math.floor((phase - phases[-1]) / (2 * math.pi) + 0.5))
    return phases


def db(value):
    """Magnitude in dB."""
    if value == 0:
        raise ValueError("zero has no level in dB")
    return 20 * math.log10(abs(value))


def capacitance(frequency, current, drive=1.0):
    """Capacitance that draws a given ac current from a source of the given drive."""
    if frequency <= 0 or drive <= 0:
        raise ValueError(f"frequency {frequency:g} and drive {drive:g} must be positive")
    if not isinstance(current, complex):
        raise ValueError("an ac current must be complex")
    return abs(current.imag) / (drive * 2 * math.pi * frequency)


def settling_time(time, values, final, band, start, stop):
    """Time at which values last enter final +- band inside [start, stop], interpolated.

    A record that never leaves the band, or is still outside it at stop, is an error.
    """
    if band <= 0:
        raise ValueError("the band must be positive")
    inside_time, inside_values = wave.window(time, values, start, stop)
    errors = [abs(value - final) for value in inside_values]
    if errors[-1] > band:
        raise ValueError(f"still outside the band at {stop:g}")
    last = max((k for k, error in enumerate(errors) if error > band), default=None)
    if last is None:
        raise ValueError(f"never outside the band between {start:g} and {stop:g}")
    e0, e1 = errors[last], errors[last + 1]
    t0, t1 = inside_time[last], inside_time[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0)


def largest_difference(time, nodes, pairs, start):
    """Largest |v(a) - v(b)| over the named pairs from start to the end of the record.

    nodes maps a name to its waveform, and None in a pair stands for ground.
    """
    if not pairs:
        raise ValueError("no pairs")
    for first, second in pairs:
        for name in (first, second):
            if name is not None and name not in nodes:
                raise ValueError(f"no waveform for node {name}")
    zero = [0.0] * len(time)
    largest = zero
    for first, second in pairs:
        a = zero if first is None else nodes[first]
        b = zero if second is None else nodes[second]
        wave.check_waveform(time, a)
        wave.check_waveform(time, b)
        largest = [max(m, abs(x - y)) for m, x, y in zip(largest, a, b)]
    return wave.peak(time, largest, start, time[-1])[1]
