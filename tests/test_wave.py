"""Tests of the waveform helpers."""

import pytest

from measure import wave
from measure.table import TableError

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 1.0, 2.0, 1.0, 0.0]


# wrdata files

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_transient(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    data = wave.read_wrdata(path, ["time", "v(b)"])
    assert data == {"time": [0.0, 1e-9], "v(b)": [0.2, 0.4]}


def test_read_ac_as_complex(tmp_path):
    path = write(tmp_path, " frequency h h\n 1e3 0.5 -0.25\n 1e4 0.1 0.2\n")
    data = wave.read_wrdata(path, ["frequency", "h"])
    assert data["h"] == [complex(0.5, -0.25), complex(0.1, 0.2)]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1 x\n",
    " time v(a)\n 0 1\n 1\n",
    " time v(a)\n 0 nan\n",
    " time v(a)\n",
    " time v(b)\n 0 1\n",
])
def test_read_garbled_fails(tmp_path, text):
    with pytest.raises(TableError):
        wave.read_wrdata(write(tmp_path, text), ["time", "v(a)"])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        wave.read_wrdata(str(tmp_path / "none.txt"), ["time"])


# crossings and values

def test_crossing_rise_and_fall_are_not_swapped():
    assert wave.crossing(TIME, RAMP, 1.5, "rise") == pytest.approx(1.5)
    assert wave.crossing(TIME, RAMP, 1.5, "fall") == pytest.approx(2.5)


def test_crossing_after_and_count():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 0, 1, 0, 1, 0]
    assert wave.crossing(time, values, 0.5, "rise", count=2) == pytest.approx(2.5)
    assert wave.crossing(time, values, 0.5, "rise", after=2.6) == pytest.approx(4.5)
    with pytest.raises(ValueError):
        wave.crossing(time, values, 0.5, "rise", count=4)


def test_crossing_missing_fails():
    with pytest.raises(ValueError):
        wave.crossing(TIME, RAMP, 3.0, "rise")
    with pytest.raises(ValueError):
        wave.crossing(TIME, RAMP, 1.0, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert wave.value_at(TIME, RAMP, 2.25) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        wave.value_at(TIME, RAMP, 4.5)


def test_average_of_triangle():
    assert wave.average(TIME, RAMP, 0.0, 4.0) == pytest.approx(1.0)
    assert wave.average(TIME, RAMP, 1.0, 2.0) == pytest.approx(1.5)


def test_peak_in_window_both_signs():
    assert wave.peak(TIME, RAMP, 0.5, 3.5) == (pytest.approx(0.5), pytest.approx(2.0))
    assert wave.peak(TIME, [-v for v in RAMP], 0.5, 3.5) == (pytest.approx(-2.0), pytest.approx(-0.5))


def test_edge_time_rise_and_fall():
    assert wave.edge_time(TIME, RAMP, 0.2, 1.8, "rise") == pytest.approx(1.6)
    assert wave.edge_time(TIME, RAMP, 0.5, 1.0, "fall") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        wave.edge_time(TIME, RAMP, 1.8, 0.2, "rise")


def test_short_or_falling_time_fails():
    with pytest.raises(ValueError):
        wave.value_at([0.0], [1.0], 0.0)
    with pytest.raises(ValueError):
        wave.crossing([0, 2, 1], [0, 1, 2], 0.5, "rise")
