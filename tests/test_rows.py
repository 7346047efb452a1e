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


def test_mode_rows_are_those_that_set_range_or_rate():
    assert rows.mode_row({"name": "gain_x2", "figure": "channel.sens_mv_ff", "at": {"range": 1}})
    assert rows.mode_row({"name": "settle_lp", "figure": "settle.settle_err_pct",
                          "at": {"period": "8u", "ibias": "2.5u"}})
    assert rows.mode_row({"name": "range_change", "figure": "range_change.invalid_samples"})
    assert not rows.mode_row({"name": "noise", "figure": "noise.noise_ff", "at": {"temp": 105}})
    assert not rows.mode_row({"name": "gain", "figure": "channel.sens_mv_ff"})


def test_tables_split_the_rows_of_the_modes(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hosta_charge.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "channel.sens_mv_ff"\nmin = 2.0\nmax = 2.9\n'
        '[[spec]]\nname = "gain_x2"\nfigure = "channel.sens_mv_ff"\nmin = 1.0\nmax = 1.45\nat = {range = 1}\n')
    runs = tmp_path / "runs"
    (runs / "hosta_charge" / "spec").mkdir(parents=True)
    (runs / "hosta_charge" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,tt,2.44,mV/fF,x\ngain_x2,tt range=1,1.22,mV/fF,x\n"
        "gain_x2,ff_cold range=1,1.46,mV/fF,x\n")
    old = rows.CONFIGURATIONS
    rows.CONFIGURATIONS = ["hosta_charge"]
    try:
        plain = rows.table(str(tmp_path), str(runs), "a run")
        modes = rows.table(str(tmp_path), str(runs), "a run", modes=True)
    finally:
        rows.CONFIGURATIONS = old
    assert [line.split(" | ")[1] for line in plain[2:-2]] == ["gain"]
    assert [line.split(" | ")[1] for line in modes[2:-2]] == ["gain_x2"]
    assert modes[2].endswith("| 1.22 | 1.46 mV/fF | ff_cold range=1 | extracted blocks | missed |")
