"""Tests of the channel bench measurements on waveforms."""

import cmath
import math

import pytest

from measure import channel, inl, loop, noise, offset, range_change, settle, startup, strobe, trace
from measure.table import TableError, main_guard

US = 1e-6
NS = 1e-9


def write_wrdata(path, scale, columns):
    """A wrdata file of real vectors, as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = [scale] + [name for name in columns if name != scale]
    values = [columns[name] for name in names]
    rows = [" ".join(f"{name:<20}" for name in names)]
    rows += [" ".join(f"{v[k]: .12e}" for v in values) for k in range(len(values[0]))]
    path.write_text("\n".join(rows) + "\n")


def write_complex_point(path, frequency, currents):
    """A one-point .ac wrdata file, each vector named over its real and imaginary columns."""
    header = ["frequency"] + [name for name in currents for _ in range(2)]
    row = [f"{frequency:.10e}"]
    for value in currents.values():
        row += [f"{value.real:.10e}", f"{value.imag:.10e}"]
    path.write_text(" ".join(header) + "\n" + " ".join(row) + "\n")


def piecewise(corners, times):
    """Values of a piecewise-linear waveform given by (time, value) corners."""
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 if t1 == t0 else v0 + (t - t0) / (t1 - t0) * (v1 - v0))
                break
        else:
            raise ValueError(f"time {t} outside the corners")
    return values


def strobe_corners(falls, high=1.8, edge=1 * NS, stop=None):
    """A strobe that rises 0.5 us before each fall time and falls with a linear edge centred on it."""
    corners = [(0.0, 0.0)]
    for fall in falls:
        corners += [(fall - 0.5 * US, 0.0), (fall - 0.5 * US + edge, high),
                    (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    corners.append((stop if stop is not None else falls[-1] + 1 * US, 0.0))
    return corners


def grid(corners, step=50 * NS):
    """Every corner time plus an even grid, sorted."""
    stop = corners[-1][0]
    times = {t for t, _ in corners}
    times.update(k * step for k in range(int(stop / step) + 1))
    return sorted(t for t in times if t <= stop)


def steps(times, levels):
    """Piecewise-constant values: levels[k] from boundaries[k] on, as (start, value) pairs."""
    values = []
    for t in times:
        current = levels[0][1]
        for start, value in levels:
            if t >= start:
                current = value
        values.append(current)
    return values


# strobe

def test_differential_and_common_mode():
    assert strobe.differential([1.2, 0.7], [0.6, 1.1]) == pytest.approx([0.6, -0.4])
    assert strobe.common_mode([1.2, 0.7], [0.6, 1.1]) == pytest.approx([0.9, 0.9])
    with pytest.raises(ValueError):
        strobe.differential([1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        strobe.common_mode([1.0, 2.0], [1.0])


def test_strobe_level_is_half_the_first_supply_point():
    assert strobe.strobe_level([1.62, 1.8]) == pytest.approx(0.81)
    for bad in ([], [0.0, 1.8], [-1.8]):
        with pytest.raises(ValueError):
            strobe.strobe_level(bad)


def test_strobe_time_counts_falls_not_rises():
    corners = strobe_corners([2 * US, 4 * US, 6 * US])
    time = grid(corners)
    wave = piecewise(corners, time)
    assert strobe.strobe_time(time, wave, 0.9, 1) == pytest.approx(2 * US)
    assert strobe.strobe_time(time, wave, 0.9, 3) == pytest.approx(6 * US)
    assert strobe.strobe_time(time, wave, 0.9, 1, after=3 * US) == pytest.approx(4 * US)
    with pytest.raises(ValueError):
        strobe.strobe_time(time, wave, 0.9, 4)


def test_sample_takes_the_output_at_the_fall():
    corners = strobe_corners([2 * US, 4 * US])
    time = grid(corners)
    ramp = [1e5 * t for t in time]
    when, value = strobe.sample(time, piecewise(corners, time), ramp, 0.9, 2)
    assert when == pytest.approx(4 * US)
    assert value == pytest.approx(0.4)


def test_read_run_needs_every_vector(tmp_path):
    write_wrdata(tmp_path / "w.txt", "time", {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]})
    assert strobe.read_run(str(tmp_path), "w.txt", ["v(a)"])["v(a)"] == [0.0, 1.0]
    with pytest.raises(TableError):
        strobe.read_run(str(tmp_path), "w.txt", ["v(b)"])
    with pytest.raises(TableError):
        strobe.read_run(str(tmp_path), "none.txt", ["v(a)"])


def test_clock_period_from_the_last_falls():
    for period in (2 * US, 8 * US):
        falls = [period * k + 3.3 * NS for k in range(1, 9)]
        corners = strobe_corners(falls, stop=falls[-1] + 0.2 * US)
        time = grid(corners, step=25 * NS)
        assert strobe.clock_period(time, piecewise(corners, time), 0.9) == pytest.approx(period, abs=1e-15)


def test_clock_period_needs_enough_falls():
    corners = strobe_corners([2 * US, 4 * US, 6 * US])
    time = grid(corners)
    with pytest.raises(ValueError):
        strobe.clock_period(time, piecewise(corners, time), 0.9)
    with pytest.raises(ValueError):
        strobe.clock_period(time, piecewise(corners, time), 0.9, cycles=0)


# channel: oxide stress

def test_oxide_pair_lists_keep_their_length_and_roles():
    assert len(channel.SWITCH_PAIRS) == 21
    assert len(channel.DRIVER_PAIRS) == 44
    assert len(set(channel.SWITCH_PAIRS)) == 21 and len(set(channel.DRIVER_PAIRS)) == 44
    for name in channel.SWITCHES:
        roles = set(channel.switch_nodes(name)) | {"ground"}
        assert {role for pair in channel.SWITCH_PAIRS for role in pair} <= roles
    for name in channel.DRIVERS:
        roles = set(channel.driver_nodes(name)) | {"ground"}
        assert {role for pair in channel.DRIVER_PAIRS for role in pair} <= roles


def test_switch_and_driver_nodes_name_the_channel_vectors():
    nodes = channel.switch_nodes("transfer_n")
    assert nodes["a"] == "v(outp)" and nodes["b"] == "v(xbench.xdut.c2n)"
    assert nodes["clk"] == "v(xbench.xdut.p2)" and nodes["clkb"] == "v(xbench.xdut.p2b)"
    assert nodes["pump_b"] == "v(xbench.xdut.xtransfer_n.pump_b)"
    nodes = channel.driver_nodes("ref")
    assert nodes["in"] == "v(xbench.xdut.p1)" and nodes["out"] == "v(xbench.xdut.ref)"
    assert nodes["up_seen"] == "v(xbench.xdut.xdrive_ref.up_seen)"


def test_oxide_peak_inside_the_window_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    waves = {"gate": [0.0, 2.5, 1.9, 1.7, 0.0], "a": [0.0, 0.0, 0.1, 0.0, 0.0],
             "supply": [1.8] * 5}
    pairs = [("gate", "a"), ("gate", "supply")]
    # the 2.5 V point lies before the window
    assert channel.oxide_peak(time, waves, pairs, 2.0, 4.0) == pytest.approx(1.8)
    assert channel.oxide_peak(time, waves, pairs, 1.0, 4.0) == pytest.approx(2.5)


def test_oxide_peak_worst_pair_in_both_orders():
    time = [0.0, 1.0]
    waves = {"x": [0.0, 1.9], "y": [0.0, 0.2], "z": [0.0, -0.1]}
    assert channel.oxide_peak(time, waves, [("x", "y"), ("x", "z")], 0.0, 1.0) == pytest.approx(2.0)
    assert channel.oxide_peak(time, waves, [("x", "z"), ("x", "y")], 0.0, 1.0) == pytest.approx(2.0)
    assert channel.oxide_peak(time, waves, [("z", "x")], 0.0, 1.0) == pytest.approx(2.0)


def test_oxide_peak_ground_is_zero_volts():
    time = [0.0, 1.0]
    assert channel.oxide_peak(time, {"clkb": [0.3, -1.83]}, [("clkb", "ground")], 0.0, 1.0) == pytest.approx(1.83)


def test_oxide_peak_fails_without_a_wave_or_a_point():
    time = [0.0, 1.0]
    with pytest.raises(ValueError):
        channel.oxide_peak(time, {"gate": [0.0, 1.0]}, [("gate", "top")], 0.0, 1.0)
    with pytest.raises(ValueError):
        channel.oxide_peak(time, {"gate": [0.0, 1.0]}, [("gate", "ground")], 0.2, 0.8)


# channel: excitation edges

def edge_corners(vr=0.9):
    """One synthetic cycle: p1 falls at 13 us, mass and ref swing between 0 and vr."""
    return {
        "p1": [(12 * US, 1.8), (13 * US, 1.8), (13.002 * US, 0.0), (16 * US, 0.0)],
        "p1e": [(12 * US, 1.8), (12.998 * US, 1.8), (13 * US, 0.0), (16 * US, 0.0)],
        "p2": [(12 * US, 0.0), (13.02 * US, 0.0), (13.022 * US, 1.8), (14 * US, 1.8),
               (14.002 * US, 0.0), (16 * US, 0.0)],
        "sample": [(12 * US, 0.0), (13.5 * US, 0.0), (13.501 * US, 1.8), (13.996 * US, 1.8),
                   (13.998 * US, 0.0), (16 * US, 0.0)],
        # mass rises over 5 ns from 13.002 us and ends 20 uV short of vr at 200 ns
        "mass": [(12 * US, 0.0), (13.002 * US, 0.0), (13.007 * US, vr - 100e-6),
                 (13.202 * US, vr - 20e-6), (13.998 * US, vr), (16 * US, vr)],
        # ref falls over 10 ns from 13.001 us and sits 5 uV high at 200 ns
        "ref": [(12 * US, vr), (13.001 * US, vr), (13.011 * US, 0.0), (13.202 * US, 5e-6),
                (13.998 * US, 0.0), (16 * US, 0.0)],
        "stp": [(12 * US, 0.9), (13.0 * US, 0.9), (13.01 * US, 0.95), (13.05 * US, 0.88),
                (13.2 * US, 0.9), (16 * US, 0.9)],
        "stn": [(12 * US, 0.9), (16 * US, 0.9)],
    }


def edge_waves(vr=0.9):
    corners = edge_corners(vr)
    times = {12 * US + k * 10 * NS for k in range(400)}
    for points in corners.values():
        times.update(t for t, _ in points)
    time = sorted(times)
    return time, {name: piecewise(points, time) for name, points in corners.items()}


def test_excitation_edges_known_cycle():
    time, waves = edge_waves()
    edges = channel.excitation_edges(time, waves, 0.9, 0.9, 12.5 * US)
    assert edges["tp1fall"] == pytest.approx(13.001 * US)
    assert edges["tp1efall"] == pytest.approx(12.999 * US)
    assert edges["tp2rise"] == pytest.approx(13.021 * US)
    assert edges["tp2fall"] == pytest.approx(14.001 * US)
    assert edges["tsamplefall"] == pytest.approx(13.997 * US)
    # mass: 0.8 of a 5 ns ramp that stops 100 uV short
    assert edges["mass_rise"] == pytest.approx(0.8 * 0.9 / (0.9 - 100e-6) * 5 * NS, rel=1e-6)
    assert edges["ref_fall"] == pytest.approx(8 * NS, rel=1e-6)
    assert edges["tmass"] == pytest.approx(13.002 * US + 0.45 / (0.9 - 100e-6) * 5 * NS, rel=1e-9)
    assert edges["tref"] == pytest.approx(13.006 * US)
    figures = channel.edge_figures(edges)
    assert figures["strobe_lead_ns"] == pytest.approx(4.0, abs=1e-6)
    assert figures["gap12_ns"] == pytest.approx(20.0, abs=1e-6)
    # a common mode peak of +25 mV and a dip of -10 mV
    assert figures["vicm_excursion_mv"] == pytest.approx(25.0, rel=1e-6)
    assert edges["vic_low"] == pytest.approx(0.89)


def test_drive_error_is_the_worse_of_mass_and_ref():
    time, waves = edge_waves()
    edges = channel.excitation_edges(time, waves, 0.9, 0.9, 12.5 * US)
    # at 13.201 us mass is about 20 uV short of its final value, ref 5 uV high
    mass_error = abs(edges["mass_check"] - edges["mass_final"])
    ref_error = abs(edges["ref_check"] - edges["ref_final"])
    assert mass_error > ref_error
    assert channel.edge_figures(edges)["drive_err_uv"] == pytest.approx(mass_error * 1e6)
    assert 19 < mass_error * 1e6 < 21
    assert 4 < ref_error * 1e6 < 6


def test_edge_figures_signs():
    edges = {"mass_rise": 3e-9, "ref_fall": 4e-9, "tmass": 13.008e-6, "tref": 13.010e-6,
             "mass_check": 0.899990, "mass_final": 0.9, "ref_check": 3e-6, "ref_final": 0.0,
             "vic_high": 0.95, "vic_low": 0.80, "vic_before": 0.9,
             "tp2fall": 14.004e-6, "tsamplefall": 14.001e-6, "tp2rise": 13.019e-6, "tp1fall": 13.005e-6}
    figures = channel.edge_figures(edges)
    assert figures["edge_skew_ns"] == pytest.approx(-2.0)
    assert figures["drive_err_uv"] == pytest.approx(10.0)
    assert figures["vicm_excursion_mv"] == pytest.approx(100.0)
    assert figures["strobe_lead_ns"] == pytest.approx(3.0)
    assert figures["gap12_ns"] == pytest.approx(14.0)


def test_excitation_edges_fail_without_an_edge():
    time, waves = edge_waves()
    waves["mass"] = [0.0] * len(time)
    with pytest.raises(ValueError):
        channel.excitation_edges(time, waves, 0.9, 0.9, 12.5 * US)


# channel: the post on a synthetic run

def channel_run(folder, oxide_peak_volts=1.812, drop=None, period=2 * US, oxide_node="v(xbench.xdut.xhold_n.gate)"):
    """A channel run folder whose figures are known.

    The synthetic cycle of edge_corners moves with the period to the fifth
    cycle of the run.
    """
    vdd, vr = 1.8, 0.9
    falls = [period * k for k in range(1, 7)]
    corners = strobe_corners([f + 0.001 * US for f in falls], stop=6 * period + 0.1 * US)
    shift = 4.5 * period - 13 * US
    time = sorted(set(grid(corners)) | {t + shift for t in edge_waves(vr)[0]})
    sample = piecewise(corners, time)
    # the output steps from +0.48 V to -0.48 V 100 ns into the fourth cycle with dC
    vod = steps(time, [(0.0, 0.48), (3 * period + 0.1 * US, -0.48)])
    dcff = steps(time, [(0.0, 200.0), (3 * period + 0.1 * US, -200.0)])
    columns = {
        "time": time, "v(sample)": sample,
        "v(outp)": [0.9 + v / 2 for v in vod], "v(outn)": [0.9 - v / 2 for v in vod],
        "v(vdd)": [vdd] * len(time), "v(dcff)": dcff,
        "i(vsupply)": [-150e-6] * len(time), "i(vvr)": [-2e-6] * len(time),
        "v(xbench.vr)": [vr] * len(time),
    }
    for role, name in (("p1", "v(xbench.xdut.p1)"), ("p1e", "v(xbench.xdut.p1e)"),
                       ("p2", "v(xbench.xdut.p2)"), ("mass", "v(mass)"), ("ref", "v(xbench.xdut.ref)"),
                       ("stp", "v(stp)"), ("stn", "v(stn)")):
        points = [(t + shift, v) for t, v in edge_corners(vr)[role]]
        points = [(0.0, points[0][1])] + points + [(6 * period + 0.1 * US, points[-1][1])]
        columns[name] = piecewise(points, time)
    if drop:
        del columns[drop]
    write_wrdata(folder / channel.WAVE_FILE, "time", columns)

    # oxide nodes: every node at 0.9 V except one gate that peaks inside the last cycle
    oxide_time = [5 * period - 0.05 * US, 5.25 * period, 5.5 * period, 6 * period + 0.05 * US]
    vectors = {node for name in channel.SWITCHES for node in channel.switch_nodes(name).values()}
    vectors |= {node for name in channel.DRIVERS for node in channel.driver_nodes(name).values()}
    oxide = {"time": oxide_time}
    for vector in sorted(vectors):
        oxide[vector] = [0.9] * 4
    oxide["v(vdd)"] = [vdd] * 4
    oxide[oxide_node] = [2.9, 0.9, 0.9 + oxide_peak_volts, 2.9]
    write_wrdata(folder / channel.OXIDE_FILE, "time", oxide)


def test_channel_post_on_a_known_run(tmp_path, monkeypatch, capsys):
    channel_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    channel.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sens_mv_ff"]) == pytest.approx(2.4)
    assert float(printed["power_mw"]) == pytest.approx(1e3 * (1.8 * 150e-6 + 0.9 * 2e-6), rel=1e-5)
    # hold_n's gate sits 1.812 V above its a node at 15 us; the 2.9 V points lie outside
    assert float(printed["oxide_excess_mv"]) == pytest.approx(12.0, abs=1e-3)
    assert float(printed["tsample3"]) == pytest.approx(6.001 * US, rel=1e-5)
    assert float(printed["vod6"]) == pytest.approx(-0.48)
    assert float(printed["gap12_ns"]) == pytest.approx(20.0, rel=1e-4)


def test_channel_post_windows_follow_the_period(tmp_path, monkeypatch, capsys):
    channel_run(tmp_path, period=8 * US)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    channel.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["period_us"]) == pytest.approx(8.0)
    assert float(printed["tsample6"]) == pytest.approx(48.001 * US, rel=1e-6)
    # the peak at 5.5 periods lies inside the last cycle, the ends outside it
    assert float(printed["oxide_excess_mv"]) == pytest.approx(12.0, abs=1e-3)


def test_channel_hold_x_takes_its_own_clock_pair(tmp_path, monkeypatch, capsys):
    for name in ("hold_xp", "hold_xn"):
        nodes = channel.switch_nodes(name)
        assert (nodes["clk"], nodes["clkb"]) == ("v(xbench.xdut.p1x)", "v(xbench.xdut.p1xb)")
    # p1xb at 0.9 V + 0.912 V stands 1.812 V above ground, which only hold_x's clkb pairs see
    channel_run(tmp_path, oxide_node="v(xbench.xdut.p1xb)", oxide_peak_volts=0.912)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    channel.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["oxide_excess_mv"]) == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("drop", ["v(xbench.xdut.p2)", "i(vvr)", "v(dcff)"])
def test_channel_post_fails_on_a_missing_vector(tmp_path, monkeypatch, drop):
    channel_run(tmp_path, drop=drop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(channel.main)
    assert stop.value.code == 1


def test_channel_post_fails_on_a_garbled_oxide_file(tmp_path, monkeypatch):
    channel_run(tmp_path)
    path = tmp_path / channel.OXIDE_FILE
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(channel.main)
    assert stop.value.code == 1


# INL

def sweep_run(folder, bow=0.0):
    """An INL run: 14 strobe falls, dC steps 100 ns into every cycle from the fifth."""
    falls = [2 * US * k + 0.001 * US for k in range(1, 15)]
    corners = strobe_corners(falls, stop=28.1 * US)
    time = grid(corners)
    levels = [(0.0, -200.0)] + [(8.1 * US + 2 * US * k, -160.0 + 40 * k) for k in range(10)]
    dcff = steps(time, levels)
    vod = [2.4e-3 * c + bow * c * c for c in dcff]
    write_wrdata(folder / inl.WAVE_FILE, "time", {
        "time": time, "v(sample)": piecewise(corners, time), "v(outp)": [0.9 + v / 2 for v in vod],
        "v(outn)": [0.9 - v / 2 for v in vod], "v(vdd)": [1.8] * len(time), "v(dcff)": dcff})


def test_inl_samples_take_the_last_fall_of_each_point(tmp_path):
    sweep_run(tmp_path)
    capacitances, outputs = inl.samples(str(tmp_path))
    assert capacitances == pytest.approx([-200 + 40 * k for k in range(11)])
    assert outputs == pytest.approx([2.4e-3 * (-200 + 40 * k) for k in range(11)])


def test_inl_sweep_edges_are_4_to_14():
    corners = strobe_corners([2 * US * k for k in range(1, 16)])
    time = grid(corners)
    edge_of = steps(time, [(0.0, 0.0)] + [(2 * US * k + 0.1 * US, float(k + 1)) for k in range(15)])
    rows = inl.sweep_samples(time, piecewise(corners, time), edge_of, edge_of, 0.9)
    assert [edge for edge, _, _, _ in rows] == [4 + k for k in range(11)]
    # the value on the output is the count of falls passed, so it matches the edge
    assert [output for _, _, _, output in rows] == pytest.approx([4 + k for k in range(11)])


def test_inl_post_prints_every_sample_and_the_figure(tmp_path, monkeypatch, capsys):
    sweep_run(tmp_path, bow=1e-7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    inl.main()
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("tsample = ") for line in lines) == 11
    assert sum(line.startswith("vodk = ") for line in lines) == 11
    full_scale = 2.4e-3 * 200 + 1e-7 * 200 ** 2
    figure = float([line for line in lines if line.startswith("inl_pct = ")][0].split(" = ")[1])
    assert figure == pytest.approx(100 * 1e-7 * 200 ** 2 / full_scale, rel=1e-4)


def test_inl_post_fails_on_a_garbled_wave(tmp_path, monkeypatch):
    sweep_run(tmp_path)
    path = tmp_path / inl.WAVE_FILE
    path.write_text(path.read_text().replace("e-", "x-", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(inl.main)
    assert stop.value.code == 1


def test_inl_post_fails_on_a_short_run(tmp_path, monkeypatch):
    sweep_run(tmp_path)
    path = tmp_path / inl.WAVE_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(inl.main)
    assert stop.value.code == 1


# settling

SETTLE_FALLS = [2, 4, 6, 8, 48, 50, 90, 92, 132]


def settle_run(folder, errors=(2e-4, -1e-4, 3e-4)):
    """A settle run whose first sample after step k misses its reference by errors[k]."""
    corners = strobe_corners([t * US + 0.001 * US for t in SETTLE_FALLS], high=1.62, stop=132.1 * US)
    time = grid(corners, step=200 * NS)
    dcff = steps(time, [(0.0, 0.0), (6.1 * US, 200.0), (48.1 * US, 0.0), (90.1 * US, -200.0)])
    settled = [2.4e-3 * c for c in dcff]
    # the first normal cycle after each step carries its error until the stretched p1
    error = steps(time, [(0.0, 0.0), (6.1 * US, errors[0]), (8.1 * US, 0.0), (48.1 * US, errors[1]),
                         (50.1 * US, 0.0), (90.1 * US, errors[2]), (92.1 * US, 0.0)])
    vod = [s + e for s, e in zip(settled, error)]
    write_wrdata(folder / settle.WAVE_FILE, "time", {
        "time": time, "v(sample)": piecewise(corners, time), "v(outp)": [0.9 + v / 2 for v in vod],
        "v(outn)": [0.9 - v / 2 for v in vod], "v(vdd)": [1.62] * len(time), "v(dcff)": dcff})


def test_settle_samples_pair_each_first_sample_with_its_reference(tmp_path):
    settle_run(tmp_path)
    capacitances, firsts, references = settle.samples(str(tmp_path))
    assert capacitances == pytest.approx([200.0, 0.0, -200.0])
    assert references == pytest.approx([0.48, 0.0, -0.48])
    assert [f - r for f, r in zip(firsts, references)] == pytest.approx([2e-4, -1e-4, 3e-4])


def test_settle_post_figure(tmp_path, monkeypatch, capsys):
    settle_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    out = capsys.readouterr().out
    figure = float([line for line in out.splitlines() if line.startswith("settle_err_pct")][0].split(" = ")[1])
    assert figure == pytest.approx(100 * 3e-4 / 0.48, rel=1e-4)
    assert out.count("vreference = ") == 3


def test_settle_worst_step_in_both_orders():
    rows = [{"vfirst": 0.4802, "vreference": 0.48}, {"vfirst": 0.0, "vreference": 0.0001},
            {"vfirst": -0.4797, "vreference": -0.48}]
    assert settle.worst_step(rows) == 2
    assert settle.worst_step(rows[::-1]) == 0


def test_settle_full_scale_is_the_reference_at_the_top_step():
    assert settle.full_scale([200, 0, -200], [0.4805, 0.0001, -0.48]) == pytest.approx(0.4805)
    assert settle.full_scale([-200, 0, 200], [-0.48, 0.0001, 0.4805]) == pytest.approx(0.4805)
    with pytest.raises(ValueError):
        settle.full_scale([0, -200], [0.0, -0.48])


def test_settle_step_wave_runs_through_the_worst_step(tmp_path):
    settle_run(tmp_path, errors=(2e-4, -5e-4, 3e-4))
    time, vod = settle.step_wave(str(tmp_path))
    # the worst is the step back to 0 at 48.1 us, sampled at the fall near 50 us
    assert time[0] == pytest.approx(48.001 * US, rel=1e-6)
    assert time[-1] == pytest.approx(50.001 * US, rel=1e-6)
    assert vod[0] == pytest.approx(0.48)
    assert vod[-1] == pytest.approx(-5e-4)
    assert len(time) == len(vod) > 5


def test_settle_post_fails_on_a_missing_vector(tmp_path, monkeypatch):
    settle_run(tmp_path)
    path = tmp_path / settle.WAVE_FILE
    path.write_text(path.read_text().replace("v(dcff)", "v(other)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(settle.main)
    assert stop.value.code == 1


# offset

def offset_run(folder, zero_output, full_output, full_dc=200.0):
    corners = strobe_corners([2.001 * US, 4.001 * US, 6.001 * US], stop=6.1 * US)
    time = grid(corners)
    dcff = steps(time, [(0.0, 0.0), (4.1 * US, full_dc)])
    vod = steps(time, [(0.0, zero_output), (4.1 * US, full_output)])
    write_wrdata(folder / offset.WAVE_FILE, "time", {
        "time": time, "v(sample)": piecewise(corners, time), "v(outp)": [0.9 + v / 2 for v in vod],
        "v(outn)": [0.9 - v / 2 for v in vod], "v(vdd)": [1.8] * len(time), "v(dcff)": dcff})


@pytest.mark.parametrize("zero, expected", [(2.4e-3, 1.0), (-4.8e-3, -2.0)])
def test_offset_post_keeps_the_sign(tmp_path, monkeypatch, capsys, zero, expected):
    offset_run(tmp_path, zero, zero + 0.48)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_ff"]) == pytest.approx(expected, rel=1e-5)
    assert float(printed["tzero"]) == pytest.approx(4.001 * US, rel=1e-6)
    assert float(printed["tfull"]) == pytest.approx(6.001 * US, rel=1e-6)


def test_offset_post_fails_when_the_samples_miss_the_steps(tmp_path, monkeypatch):
    offset_run(tmp_path, 1e-3, 0.481, full_dc=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(offset.main)
    assert stop.value.code == 1


def test_offset_post_fails_without_the_wave(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(offset.main)
    assert stop.value.code == 1


# start-up

def startup_wave(first_cycle, last_cycle, cycles=6):
    """Strobe falls 1 ns after the end of every cycle from first_cycle to last_cycle."""
    falls = [2 * US * k + 0.001 * US for k in range(first_cycle, last_cycle + 1)]
    corners = strobe_corners(falls, stop=2 * US * cycles + 0.1 * US)
    time = grid(corners)
    cycle_of = [min(cycles, int((t - 0.1 * US) / (2 * US)) + 1) for t in time]
    return time, piecewise(corners, time), cycle_of


def test_startup_cycles_before_the_first_strobe_are_invalid():
    time, wave, cycle_of = startup_wave(3, 6)
    vod = [0.1 * c for c in cycle_of]
    rows = startup.cycle_samples(time, wave, vod, [0.9] * len(time), 0.9, 2 * US, cycles=6)
    # cycles 1 and 2 find the fall of cycle 3, which is too late to be theirs
    assert [taken for _, _, _, taken in rows] == [False, False, True, True, True, True]
    assert rows[0][0] == pytest.approx(6.001 * US) and rows[1][0] == pytest.approx(6.001 * US)
    assert [output for _, output, _, _ in rows] == pytest.approx([0, 0, 0.3, 0.4, 0.5, 0.6])


def test_startup_cycle_without_any_later_fall():
    time, wave, cycle_of = startup_wave(1, 4)
    rows = startup.cycle_samples(time, wave, [0.48] * len(time), [0.9] * len(time), 0.9, 2 * US, cycles=6)
    assert [when is None for when, _, _, _ in rows] == [False] * 4 + [True] * 2
    assert [mode for _, _, mode, _ in rows] == [0.9] * 4 + [0.0] * 2


def test_startup_post_counts_cycles(tmp_path, monkeypatch, capsys):
    falls = [2 * US * k + 0.001 * US for k in range(3, 29)]
    corners = strobe_corners(falls, stop=56.1 * US)
    time = grid(corners, step=100 * NS)
    cycle_of = [int((t - 0.1 * US) / (2 * US)) + 1 for t in time]
    vod = [0.48 * (1 - 0.2 ** (c - 2)) if c > 2 else 0.0 for c in cycle_of]
    vdd = [min(1.8, 1.8 * t / (10 * US)) for t in time]
    write_wrdata(tmp_path / startup.WAVE_FILE, "time", {
        "time": time, "v(sample)": [s * v / 1.8 for s, v in zip(piecewise(corners, time), vdd)],
        "v(outp)": [0.9 + v / 2 for v in vod], "v(outn)": [0.9 - v / 2 for v in vod],
        "v(vdd)": vdd, "v(xbench.vcm)": [0.9] * len(time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    out = capsys.readouterr().out
    # cycle 7 is the first within 1e-3 of the final output (0.2 ** 5 = 3.2e-4)
    assert "cycles = 7" in out.splitlines()
    assert out.count("tsample = ") == 28
    assert out.count("vodk = ") == 26


def test_startup_post_fails_without_the_wave(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(startup.main)
    assert stop.value.code == 1


# range change

def test_invalid_after_changes_counts_each_change():
    ranges = [0, 0, 1, 1, 1, 0, 0, 0]
    outputs = [0.48, 0.48, 0.30, 0.24, 0.24, 0.25, 0.47, 0.48]
    # 0.1 % of 0.48 V is 0.48 mV either way
    assert range_change.invalid_after_changes(ranges, outputs, {0: 0.48, 1: 0.48}) == [1, 2]
    assert range_change.invalid_after_changes(ranges[::-1], outputs[::-1], {0: 0.48, 1: 0.48}) == [2, 0]


def test_invalid_after_changes_tolerance_follows_the_range():
    ranges = [0, 1, 1, 1]
    outputs = [0.48, 0.2406, 0.2402, 0.2400]
    # 0.6 mV is valid against 0.96 mV (full scale 0.96 V) and not against 0.48 mV
    assert range_change.invalid_after_changes(ranges, outputs, {0: 0.48, 1: 0.96}) == [0]
    assert range_change.invalid_after_changes(ranges, outputs, {0: 0.96, 1: 0.48}) == [1]


@pytest.mark.parametrize("ranges", [[0, 0, 0, 0], [0, 0, 0, 1], [0, 2, 2, 2], [0, 1, 1]])
def test_invalid_after_changes_refuses_a_bad_record(ranges):
    with pytest.raises(ValueError):
        range_change.invalid_after_changes(ranges, [0.48] * 4, {0: 0.48, 1: 0.48})


def range_change_run(folder, glitch=0.0, drop=None):
    """Twelve samples at 200 fF: range high from sample 5 to 8, low before and after."""
    falls = [2 * US * k + 0.001 * US for k in range(1, 13)]
    corners = strobe_corners(falls, stop=24.1 * US)
    time = grid(corners)
    levels = [(0.0, 0.48), (9.5 * US, 0.24 + glitch), (10.5 * US, 0.24), (17.5 * US, 0.25),
              (18.5 * US, 0.48)]
    vod = steps(time, levels)
    columns = {"time": time, "v(sample)": piecewise(corners, time),
               "v(outp)": [0.9 + v / 2 for v in vod], "v(outn)": [0.9 - v / 2 for v in vod],
               "v(vdd)": [1.8] * len(time), "v(dcff)": [200.0] * len(time),
               "v(xbench.range)": steps(time, [(0.0, 0.0), (9.5 * US, 1.8), (17.5 * US, 0.0)])}
    if drop:
        del columns[drop]
    write_wrdata(folder / range_change.WAVE_FILE, "time", columns)


@pytest.mark.parametrize("glitch, expected", [(0.0, 1), (0.01, 1)])
def test_range_change_post(tmp_path, monkeypatch, capsys, glitch, expected):
    range_change_run(tmp_path, glitch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    range_change.main()
    out = capsys.readouterr().out
    # sample 9 still holds the high range's output after the fall of range
    assert f"invalid_samples = {expected}" in out.splitlines()
    assert "range_change: 1 invalid samples from sample 9" in out


def test_range_change_post_fails_without_the_range(tmp_path, monkeypatch):
    range_change_run(tmp_path, drop="v(xbench.range)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(range_change.main)
    assert stop.value.code == 1


# noise

OMEGA = 2 * math.pi * 1e6


def test_capacitance_from_the_probe_current():
    assert trace.capacitance(1e6, complex(1e-9, OMEGA * 750e-15)) == pytest.approx(750e-15)
    assert trace.capacitance(1e6, complex(0, -OMEGA * 750e-15)) == pytest.approx(750e-15)
    # half the drive takes half the current for the same capacitance
    assert trace.capacitance(1e6, complex(0, 0.5 * OMEGA * 400e-15), drive=0.5) == pytest.approx(400e-15)
    with pytest.raises(ValueError):
        trace.capacitance(0.0, 1j)
    with pytest.raises(ValueError):
        trace.capacitance(1e6, 1j, drive=0.0)


def probe_currents(c2p=750e-15, c2n=740e-15, c2xp=752e-15, c2xn=748e-15, refp=1000e-15, refn=998e-15,
                   array=3550e-15, couple=10e-15, amplifier=360e-15, switch=21e-15, plate=30e-15):
    p_side = {"i(vcap_c2p)": -1j * OMEGA * c2p, "i(vcap_c2xp)": -1j * OMEGA * c2xp,
              "i(vcap_ref)": -1j * OMEGA * refp,
              "i(vcap_vgp)": -1j * OMEGA * array, "i(vcap_vgn)": 1j * OMEGA * couple,
              "i(vota_inp)": -1j * 0.5 * OMEGA * amplifier, "i(vsw_b)": -1j * OMEGA * switch}
    n_side = {"i(vcap_c2n)": -1j * OMEGA * c2n, "i(vcap_c2xn)": -1j * OMEGA * c2xn,
              "i(vcap_ref)": -1j * OMEGA * refn}
    x_side = {"i(vcap_c2xp)": -1j * OMEGA * (c2xp + plate)}
    return p_side, n_side, x_side


def test_island_sums_its_parts_and_the_bench_parts():
    parts = noise.island(*probe_currents(), 1e6)
    assert parts["feedback"] == pytest.approx(745e-15)
    assert parts["extension"] == pytest.approx(750e-15)
    assert parts["reference"] == pytest.approx(999e-15)
    assert parts["amplifier"] == pytest.approx(360e-15)
    assert parts["switch"] == pytest.approx(21e-15)
    assert parts["island"] == pytest.approx((3550 + 10 + 360 + 21 + 1000 + 1000 + 20) * 1e-15)
    # the outer plate's own 30 fF, two open switches and its 5 fF wire
    assert parts["floating"] == pytest.approx((30 + 2 * 21 + 5) * 1e-15)


def test_island_refuses_an_outer_plate_without_capacitance():
    p_side, n_side, x_side = probe_currents()
    x_side["i(vcap_c2xp)"] = 0.9 * p_side["i(vcap_c2xp)"]
    with pytest.raises(ValueError):
        noise.island(p_side, n_side, x_side, 1e6)


def test_island_shares():
    weights = noise.shares({"feedback": 750e-15, "driven_extension": 500e-15, "reference": 1e-12,
                            "island": 4e-12})
    assert weights == pytest.approx({"share_c2": 0.1875, "share_c2x": 0.125, "share_plate": 0.25,
                                     "share_ref": 0.25})
    with pytest.raises(ValueError):
        noise.shares({"feedback": 750e-15, "driven_extension": 750e-15, "reference": 1e-12, "island": 0.0})


def test_low_range_island_counts_c2x_in_series_with_its_plate():
    held = {"feedback": 750e-15, "extension": 750e-15, "reference": 1e-12, "island": 5000e-15,
            "floating": 50e-15}
    low = noise.range_island(held, False)
    # 750 fF in series with 50 fF is 46.875 fF, in place of the whole 750 fF
    assert low["island"] == pytest.approx(4296.875e-15)
    assert low["island_extension"] == pytest.approx(46.875e-15)
    assert noise.shares(low)["share_c2x"] == 0.0
    assert noise.shares(low)["share_c2"] == pytest.approx(750 / 4296.875)
    high = noise.range_island(held, True)
    assert high["island"] == pytest.approx(5000e-15)
    assert noise.shares(high)["share_c2x"] == pytest.approx(0.15)
    # a larger plate leaves more of C2X on the island
    assert noise.range_island({**held, "floating": 200e-15}, False)["island"] > low["island"]
    for bad in ({**held, "floating": 0.0}, {**held, "extension": 0.0}):
        with pytest.raises(ValueError):
            noise.range_island(bad, False)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / noise.SHARES_FILE
    values = {"share_c2": 0.1775, "share_c2x": 0.1501, "share_plate": 0.2386, "share_ref": 0.2385}
    noise.write_raw(str(path), values)
    text = path.read_text().splitlines()
    assert text[4] == "No. Variables: 4" and text[-4].startswith("0\t")
    assert noise.read_raw(str(path), noise.SHARES) == values


@pytest.mark.parametrize("text", ["", "Variables:\n\t0\tshare_c2\tnotype\nValues:\n",
                                  "Variables:\n\t0\tshare_c2\tnotype\nValues:\n0\tnan?\n"])
def test_raw_file_garbled(tmp_path, text):
    path = tmp_path / noise.SHARES_FILE
    path.write_text(text)
    with pytest.raises(TableError):
        noise.read_raw(str(path), ["share_c2"])


def noise_run(folder, reset_vrms=7.4e-5, transfer_vrms=2.2e-4, vr=0.9, high=False, shares=True, **parts):
    p_side, n_side, x_side = probe_currents(**parts)
    write_complex_point(folder / noise.P_SIDE_FILE, 1e6, p_side)
    write_complex_point(folder / noise.N_SIDE_FILE, 1e6, n_side)
    write_complex_point(folder / noise.X_FILE, 1e6, x_side)
    write_wrdata(folder / noise.TRAN_FILE, "time", {"time": [0.0, 7e-6], "v(vr2)": [0.0, vr],
                                                    "v(vdd)": [0.0, 1.8],
                                                    "v(range2)": [0.0, 1.8 if high else 0.0]})
    (folder / noise.RESET_FILE).write_text(f"onoise_total inoise_total\n{reset_vrms:.10e} 1.0e-3\n")
    (folder / noise.TRANSFER_FILE).write_text(f"onoise_total inoise_total\n{transfer_vrms:.10e} 2.0e-3\n")
    if shares:
        noise.write_raw(str(folder / noise.SHARES_FILE),
                        noise.shares(noise.range_island(noise.island(p_side, n_side, x_side, 1e6), high)))


ISLAND_FF = 3550 + 10 + 360 + 21 + 1000 + 1000 + 20
# C2X of 750 fF in series with its 77 fF plate in the low range
LOW_ISLAND_FF = ISLAND_FF - 750 + 750 * 77 / 827


def test_noise_breakdown_of_a_known_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    noise_run(tmp_path)
    terms = noise.breakdown(str(tmp_path))
    island = LOW_ISLAND_FF * 1e-15
    sensitivity = 2 * 0.9 / 745e-15
    assert sorted(terms) == ["reset", "transfer"]
    assert terms["reset"] == pytest.approx(1e15 * island * 7.4e-5 / 745e-15 / sensitivity)
    assert terms["transfer"] == pytest.approx(1e15 * 2.2e-4 / sensitivity)
    # halving vr doubles every term
    noise_run(tmp_path, vr=0.45)
    assert noise.breakdown(str(tmp_path))["transfer"] == pytest.approx(2 * terms["transfer"])
    assert noise.breakdown(str(tmp_path))["reset"] == pytest.approx(2 * terms["reset"])


def test_noise_high_range_doubles_the_transfer_part_and_holds_the_whole_c2x(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    noise_run(tmp_path)
    low = noise.breakdown(str(tmp_path))
    noise_run(tmp_path, high=True)
    high = noise.breakdown(str(tmp_path))
    assert high["transfer"] == pytest.approx(low["transfer"] * (745 + 750) / 745)
    # the reset part follows the island, which holds the whole of C2X in the high range
    assert high["reset"] == pytest.approx(low["reset"] * ISLAND_FF / LOW_ISLAND_FF)


def test_noise_post_prints_the_island_and_noise_figures(tmp_path, monkeypatch, capsys):
    noise_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    noise.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["c2_ff"]) == pytest.approx(745.0)
    assert float(printed["c2x_ff"]) == pytest.approx(750.0)
    assert float(printed["cref_ff"]) == pytest.approx(999.0)
    assert float(printed["island_amplifier_ff"]) == pytest.approx(360.0)
    assert float(printed["island_switch_ff"]) == pytest.approx(21.0)
    assert float(printed["island_ff"]) == pytest.approx(LOW_ISLAND_FF)
    assert float(printed["island_c2x_ff"]) == pytest.approx(750 * 77 / 827)
    assert float(printed["c2x_plate_ff"]) == pytest.approx(77.0)
    assert float(printed["noise_floating_ff"]) == 0.0
    terms = noise.breakdown(str(tmp_path))
    total = math.sqrt(terms["reset"] ** 2 + terms["transfer"] ** 2)
    assert float(printed["noise_ff"]) == pytest.approx(total, rel=1e-5)


def test_noise_island_step_writes_the_shares(tmp_path, monkeypatch, capsys):
    noise_run(tmp_path, shares=False)
    monkeypatch.setattr("sys.argv", ["noise", "island", str(tmp_path)])
    noise.island_main()
    assert " = " not in capsys.readouterr().out
    applied = noise.read_raw(str(tmp_path / noise.SHARES_FILE), noise.SHARES)
    assert applied["share_c2"] == pytest.approx(745.0 / LOW_ISLAND_FF)
    assert applied["share_c2x"] == 0.0
    noise_run(tmp_path, shares=False, high=True)
    noise.island_main()
    applied = noise.read_raw(str(tmp_path / noise.SHARES_FILE), noise.SHARES)
    assert applied["share_c2"] == pytest.approx(745.0 / ISLAND_FF)
    assert applied["share_c2x"] == pytest.approx(750.0 / ISLAND_FF)


@pytest.mark.parametrize("damage", ["no shares", "stale shares", "two points", "no reset", "no range"])
def test_noise_post_fails_on_a_bad_run(tmp_path, monkeypatch, damage):
    noise_run(tmp_path)
    if damage == "no shares":
        (tmp_path / noise.SHARES_FILE).unlink()
    elif damage == "no range":
        write_wrdata(tmp_path / noise.TRAN_FILE, "time", {"time": [0.0, 7e-6], "v(vr2)": [0.0, 0.9],
                                                          "v(vdd)": [0.0, 1.8]})
    elif damage == "stale shares":
        noise.write_raw(str(tmp_path / noise.SHARES_FILE), {"share_c2": 0.2, "share_c2x": 0.2,
                                                           "share_plate": 0.2, "share_ref": 0.2})
    elif damage == "two points":
        path = tmp_path / noise.RESET_FILE
        path.write_text(path.read_text() + "1e-5 1e-3\n")
    else:
        (tmp_path / noise.RESET_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    with pytest.raises(SystemExit) as stop:
        main_guard(noise.main)
    assert stop.value.code == 1


# loop gain

def test_loop_gains_of_a_run_folder(tmp_path):
    expected = {}
    for name, second_pole in (("diff_p2", 50e6), ("cm_p2", 20e6), ("diff_p1", 80e6)):
        rows = [" ".join(loop.COLUMNS)]
        gains = []
        for k in range(201):
            f = 10 ** (4 + k / 40)
            s = 2j * math.pi * f
            gain = 1000.0 / (1 + s / (2 * math.pi * 10e3)) / (1 + s / (2 * math.pi * second_pole))
            # a source of 1 ohm into 1 Gohm, so Tv and Ti follow the gain
            va, vb, ifwd, iret = -(gain + 1e-9), 1.0, 1.0, (1 + gain) * 1e9
            rows.append(" ".join(repr(float(v)) for v in (f, va.real, va.imag, vb, 0.0, ifwd, 0.0,
                                                             iret.real, iret.imag)))
            gains.append(gain)
        (tmp_path / f"loop_{name}.txt").write_text("\n".join(rows) + "\n")
        expected[name] = gains
    loops = loop.loop_gains(str(tmp_path))
    assert sorted(loops) == ["cm_p2", "diff_p1", "diff_p2"]
    for name, (freqs, gains) in loops.items():
        assert len(freqs) == 201 and freqs[0] == pytest.approx(1e4)
        assert gains == pytest.approx(expected[name], rel=1e-6)
    # the slower second pole leaves less margin
    margins = {name: loop.phase_margins(*loops[name])[0][1] for name in loops}
    assert margins["cm_p2"] < margins["diff_p2"] < margins["diff_p1"]
    assert cmath.phase(loops["diff_p2"][1][0]) == pytest.approx(cmath.phase(expected["diff_p2"][0]))


def test_loop_gains_fail_on_a_missing_loop(tmp_path):
    with pytest.raises(TableError):
        loop.loop_gains(str(tmp_path))
