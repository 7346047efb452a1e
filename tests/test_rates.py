"""Tests of the table of the channel at 250 kS/s."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import rates  # noqa: E402


def write_runs(spec, gain_low=2.4, settle=0.02):
    (spec).mkdir(parents=True)
    (spec / "table.md").write_text("| Row |\n")
    for corner, _ in rates.CORNERS:
        for suffix, name in rates.RANGES:
            gain = gain_low if name == "low" else gain_low / 2
            logs = {
                "channel": f"sens_mv_ff = {gain}\npower_mw = 0.14\n",
                "inl": "inl_pct = 0.03\n",
                "settle": f"settle_err_pct = {settle}\n",
            }
            for bench, text in logs.items():
                folder = spec / bench / f"{corner}_{rates.RATE}{suffix}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(text)


def test_limits_of_both_sides():
    assert rates.within(2.4, (2.0, 2.9))
    assert not rates.within(1.9, (2.0, 2.9))
    assert not rates.within(3.0, (2.0, 2.9))
    assert rates.within(0.05, (None, 0.1))
    assert not rates.within(0.11, (None, 0.1))
    assert rates.within(123.0, (None, None))


def test_table_of_known_runs(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path / "spec")
    output = tmp_path / "rates.rst"
    monkeypatch.setattr("sys.argv", ["rates.py", str(tmp_path / "spec"), str(output), "abc1234"])
    rates.main()
    text = output.read_text()
    assert "commit abc1234" in text
    assert text.count("     - 2.400\n") == 5
    assert text.count("     - 1.200\n") == 5
    assert " (out)\n" not in text
    assert "0 figures outside" in capsys.readouterr().out


def test_figures_outside_are_marked(tmp_path, monkeypatch):
    write_runs(tmp_path / "spec", gain_low=3.0, settle=0.2)
    output = tmp_path / "rates.rst"
    monkeypatch.setattr("sys.argv", ["rates.py", str(tmp_path / "spec"), str(output), "x"])
    rates.main()
    text = output.read_text()
    # 3.0 is out in the low range and 1.5 in the high range, and every settle figure is out
    assert text.count(" (out)\n") == 20


def test_a_missing_run_or_figure_fails(tmp_path, monkeypatch):
    write_runs(tmp_path / "spec")
    (tmp_path / "spec" / "inl" / f"ss_hot_{rates.RATE}" / "post.log").write_text("inl: garbled\n")
    monkeypatch.setattr("sys.argv", ["rates.py", str(tmp_path / "spec"), str(tmp_path / "t.rst"), "x"])
    with pytest.raises(ValueError):
        rates.main()
    (tmp_path / "spec" / "inl" / f"ss_hot_{rates.RATE}" / "post.log").unlink()
    with pytest.raises(FileNotFoundError):
        rates.main()
