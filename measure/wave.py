"""Waveforms written by the benches."""

import math
import os

from measure.table import TableError


def read_wrdata(path, names):
    """Return {name: [float, ...]} from an ngspice wrdata file.

    The bench sets wr_singlescale and wr_vecnames, so the first line names the
    scale and every vector, and each row holds one number per name. An .ac run
    writes each vector's name twice, over its real and imaginary columns, and
    such vectors come back as complex numbers.
    """
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")
    header = lines[0]
    complex_columns = len(header) > 2 and all(a == b for a, b in zip(header[1::2], header[2::2]))
    if complex_columns:
        if len(header) % 2 == 0:
            raise TableError(f"{path}:1: a complex vector lacks its second column")
        header = [header[0]] + header[1::2]
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"{path}: no vector {', '.join(missing)}")
    width = 2 * len(header) - 1 if complex_columns else len(header)
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a value is not finite")
        if complex_columns:
            columns[header[0]].append(values[0])
            for k, name in enumerate(header[1:]):
                columns[name].append(complex(values[1 + 2 * k], values[2 + 2 * k]))
        else:
            for name, value in zip(header, values):
                columns[name].append(value)
    return {name: columns[name] for name in names}


def check_waveform(time, values):
    """Refuse a waveform shorter than two points, of unequal lengths or with time falling."""
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("a waveform needs at least two points, one value a time")
    if any(b < a for a, b in zip(time, time[1:])):
        raise ValueError("time must not fall")


def crossings(time, values, level, edge):
    """Times at which values cross level going up ('rise') or down ('fall'), interpolated."""
    check_waveform(time, values)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    found = []
    for k in range(len(time) - 1):
        v0, v1 = values[k], values[k + 1]
        up = v0 < level <= v1
        down = v0 > level >= v1
        if (edge == "rise" and up) or (edge == "fall" and down):
            found.append(time[k] + (level - v0) / (v1 - v0) * (time[k + 1] - time[k]))
    return found


def crossing(time, values, level, edge, after=0.0, count=1):
    """Time of the count-th crossing after a given time; a missing crossing is an error."""
    if count < 1:
        raise ValueError("count starts at 1")
    found = [t for t in crossings(time, values, level, edge) if t > after]
    if len(found) < count:
        raise ValueError(f"only {len(found)} {edge} crossings of {level:g} after {after:g}")
    return found[count - 1]


def value_at(time, values, when):
    """Value at a time, interpolated; a time outside the record is an error."""
    check_waveform(time, values)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:g} lies outside the record")
    for k in range(len(time) - 1):
        if time[k] <= when <= time[k + 1]:
            span = time[k + 1] - time[k]
            if span == 0:
                return values[k + 1]
            return values[k] + (when - time[k]) / span * (values[k + 1] - values[k])
    raise ValueError(f"time {when:g} not found")


def window(time, values, start, stop):
    """The points inside [start, stop], with both ends interpolated."""
    check_waveform(time, values)
    if not start < stop:
        raise ValueError("the window must have a length")
    inside_time = [start]
    inside_values = [value_at(time, values, start)]
    for t, v in zip(time, values):
        if start < t < stop:
            inside_time.append(t)
            inside_values.append(v)
    inside_time.append(stop)
    inside_values.append(value_at(time, values, stop))
    return inside_time, inside_values


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    inside_time, inside_values = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in
               zip(inside_time, inside_time[1:], inside_values, inside_values[1:]))
    return area / (stop - start)


def peak(time, values, start, stop):
    """Lowest and highest value over [start, stop]."""
    _, inside_values = window(time, values, start, stop)
    return min(inside_values), max(inside_values)


def edge_time(time, values, low, high, edge, after=0.0):
    """Time from the low to the high level on a rising edge, or high to low on a falling one."""
    if not low < high:
        raise ValueError("low must lie below high")
    if edge == "rise":
        start = crossing(time, values, low, "rise", after)
        return crossing(time, values, high, "rise", start) - start
    if edge == "fall":
        start = crossing(time, values, high, "fall", after)
        return crossing(time, values, low, "fall", start) - start
    raise ValueError(f"edge must be rise or fall, not {edge}")
