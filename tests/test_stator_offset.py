"""Tests of the table of offsets with unequal stator parasitics."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import stator_offset  # noqa: E402


def test_implied_step_of_a_known_offset():
    # 0.2 pF more on stp and a 30 mV step move the offset by -0.2 pF * 30 mV / 1.8 V
    assert stator_offset.implied_step_mv(-3.3333333, 0.0, 0.1) == pytest.approx(30.0, rel=1e-6)
    assert stator_offset.implied_step_mv(3.3333333, 0.0, 0.1) == pytest.approx(-30.0, rel=1e-6)
    # the baseline offset is taken off, and twice the split halves the implied step
    assert stator_offset.implied_step_mv(-3.0, 0.3333333, 0.2) == pytest.approx(15.0, rel=1e-6)
    with pytest.raises(ValueError):
        stator_offset.implied_step_mv(-3.0, 0.0, 0.0)


def write_runs(spec, offsets):
    (spec / "offset").mkdir(parents=True)
    (spec / "table.md").write_text("| Row |\n")
    for corner, _ in stator_offset.CORNERS:
        for split, _ in stator_offset.SPLITS_PF:
            folder = spec / "offset" / f"{corner}_stator_split_{split}"
            folder.mkdir()
            (folder / "post.log").write_text(f"offset: 1 mV\noffset_ff = {offsets[split]}\n")


def test_table_of_known_runs(tmp_path, monkeypatch):
    write_runs(tmp_path / "spec", {"0.0": -0.1, "0.1p": -3.4333333, "0.2p": -6.7666667})
    output = tmp_path / "table.rst"
    monkeypatch.setattr("sys.argv", ["stator_offset.py", str(tmp_path / "spec"), str(output), "abc1234"])
    stator_offset.main()
    text = output.read_text()
    assert "commit abc1234" in text
    assert text.count("     - -3.433 fF") == 5
    assert text.count("     - +30.0 mV") == 10


def test_table_fails_on_a_missing_run(tmp_path, monkeypatch):
    write_runs(tmp_path / "spec", {"0.0": -0.1, "0.1p": -3.4, "0.2p": -6.8})
    (tmp_path / "spec" / "offset" / "ss_hot_stator_split_0.2p" / "post.log").unlink()
    monkeypatch.setattr("sys.argv", ["stator_offset.py", str(tmp_path / "spec"), str(tmp_path / "t.rst"), "x"])
    with pytest.raises((SystemExit, FileNotFoundError)):
        stator_offset.main()
