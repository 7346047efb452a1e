"""Tests of the datasheet's row table."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import rows  # noqa: E402

BOTH = {"name": "gain", "min": 2.0, "max": 2.9}
UPPER = {"name": "inl", "max": 0.2}
LOWER = {"name": "pm", "min": 60}


@pytest.mark.parametrize("row, figures, expected", [
    (UPPER, [("tt", 0.03, "%"), ("ff_cold", 0.05, "%")], "ff_cold"),
    (UPPER, [("ff_cold", 0.05, "%"), ("tt", 0.03, "%")], "ff_cold"),
    (LOWER, [("tt", 88.0, "deg"), ("ss_cold", 81.0, "deg")], "ss_cold"),
    (LOWER, [("ss_cold", 81.0, "deg"), ("tt", 88.0, "deg")], "ss_cold"),
    (BOTH, [("ss_hot", 2.21, "mV/fF"), ("ff_cold", 2.60, "mV/fF")], "ss_hot"),
    (BOTH, [("ff_cold", 2.85, "mV/fF"), ("ss_hot", 2.21, "mV/fF")], "ff_cold"),
])
def test_worst_is_nearest_its_limit_in_both_orders(row, figures, expected):
    assert rows.worst(row, figures)[0] == expected


def test_worst_prefers_a_miss():
    assert rows.worst(UPPER, [("tt", 0.19, "%"), ("ss_cold", 0.25, "%")])[0] == "ss_cold"


def test_status_and_limit_text():
    assert rows.status(UPPER, 0.21) == "missed"
    assert rows.status(LOWER, 60) == "met"
    assert rows.limit_text({"min": 2.0, "max": 2.9, "unit": "mV/fF"}) == "2 to 2.9 mV/fF"
    assert rows.limit_text({"min": 60, "unit": "dB", "stretch": True}) == "at least 60 dB (stretch)"


def test_values_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,x,%,schematic\n")
    with pytest.raises(ValueError):
        rows.read_values(str(path))
    with pytest.raises(FileNotFoundError):
        rows.read_values(str(tmp_path / "none.csv"))


def test_values_grouped_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,0.03,% FS,schematic\ninl,ff_cold,0.05,% FS,schematic\n")
    assert rows.read_values(str(path)) == {"inl": [("tt", 0.03, "% FS"), ("ff_cold", 0.05, "% FS")]}
