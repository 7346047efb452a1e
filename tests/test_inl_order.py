"""Tests of the table of INL in both sweep orders."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import inl_order  # noqa: E402

CAPACITANCES = [-200 + 40 * index for index in range(11)]


def sweep(curve, drift, reverse=False):
    """Outputs with a static bow and a drift that is odd about the middle of the run."""
    outputs = {}
    for index, capacitance in enumerate(CAPACITANCES):
        when = (10 - index if reverse else index) / 10 - 0.5
        outputs[capacitance] = 2.4e-3 * capacitance + curve * (capacitance / 200) ** 2 + drift * when ** 3
    return outputs


def test_static_bow_and_drift_are_apart():
    figures = inl_order.split_orders(sweep(2e-4, 1e-3), sweep(2e-4, 1e-3, reverse=True))
    # the bow is 0.2 mV at dC = 0 on 0.4802 V at full scale
    assert figures["static"] == pytest.approx(100 * 2e-4 / 0.4802, rel=1e-6)
    # the cubic drift leaves 0.048 of its size off its endpoint line, at 0.3 from the middle
    assert figures["drift"] == pytest.approx(100 * 0.048 * 1e-3 / 0.4802, rel=1e-6)
    assert figures["forward"] != pytest.approx(figures["reverse"])


def test_drift_of_either_sign_reads_the_same():
    one = inl_order.split_orders(sweep(0.0, 1e-3), sweep(0.0, 1e-3, reverse=True))
    other = inl_order.split_orders(sweep(0.0, -1e-3), sweep(0.0, -1e-3, reverse=True))
    assert one["drift"] == pytest.approx(other["drift"])
    assert one["static"] == pytest.approx(0.0, abs=1e-9)
    # swapping the orders changes no figure but the two INLs
    swapped = inl_order.split_orders(sweep(0.0, 1e-3, reverse=True), sweep(0.0, 1e-3))
    assert swapped["drift"] == pytest.approx(one["drift"])
    assert swapped["forward"] == pytest.approx(one["reverse"])


def test_sweeps_of_other_points_fail():
    forward = sweep(0.0, 0.0)
    reverse = sweep(0.0, 0.0, reverse=True)
    reverse[999] = reverse.pop(200)
    with pytest.raises(ValueError):
        inl_order.split_orders(forward, reverse)


def write_post(folder, lines):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_read_points_of_a_post_log(tmp_path):
    lines = ["inl: 3 points from inl_wave.txt"]
    for capacitance, output in [(-200, -0.48), (0, 1e-5), (200, 0.48)]:
        lines += [f"inl: strobe fall 4, dC {capacitance:g} fF", "tsample = 9e-06", f"vodk = {output:g}"]
    write_post(tmp_path / "run", lines + ["inl_pct = 0.002"])
    assert inl_order.read_points(str(tmp_path / "run")) == {-200.0: -0.48, 0.0: 1e-5, 200.0: 0.48}


def test_missing_or_garbled_post_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inl_order.read_points(str(tmp_path / "none"))
    write_post(tmp_path / "garbled", ["vodk = 0.48", "inl: strobe fall 4, dC 0 fF", "vodk = 0"])
    with pytest.raises(ValueError):
        inl_order.read_points(str(tmp_path / "garbled"))
    write_post(tmp_path / "short", ["inl: strobe fall 4, dC 0 fF", "vodk = 0"])
    with pytest.raises(ValueError):
        inl_order.read_points(str(tmp_path / "short"))
