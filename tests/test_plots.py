"""Tests of the datasheet plots."""

import cmath
import importlib.util
import math
import os

import numpy
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "doc", "plots", "make_plots.py")
SPEC = importlib.util.spec_from_file_location("make_plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

SWEEP = [-200.0 + 40 * k for k in range(11)]


def written(path):
    """Size of a PNG that a plot wrote, after checking its signature and pixel size."""
    from PIL import Image

    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    with Image.open(path) as image:
        assert image.size == (800, 500)
    size = os.path.getsize(path)
    assert 5_000 < size < 100_000
    return size


# transfer and INL

def test_deviation_of_known_bow():
    outputs = [2.4e-3 * c + 1e-7 * c * c for c in SWEEP]
    capacitances, deviations = plots.endpoint_deviation_pct(SWEEP, outputs)
    full_scale = outputs[-1]
    assert capacitances == SWEEP
    assert deviations[5] == pytest.approx(-100 * 1e-7 * 200 ** 2 / full_scale, rel=1e-9)
    assert deviations[0] == pytest.approx(0, abs=1e-12)
    assert deviations[-1] == pytest.approx(0, abs=1e-12)


def test_deviation_sign_follows_the_output():
    outputs = [2.4e-3 * c for c in SWEEP]
    outputs[7] += 0.48e-3
    _, deviations = plots.endpoint_deviation_pct(list(reversed(SWEEP)), list(reversed(outputs)))
    assert deviations[7] == pytest.approx(0.1, rel=1e-6)
    assert max(abs(d) for k, d in enumerate(deviations) if k != 7) < 1e-9


def test_deviation_is_share_of_positive_full_scale():
    outputs = [2.4e-3 * c + 0.1 for c in SWEEP]
    outputs[5] += 0.0058
    _, deviations = plots.endpoint_deviation_pct(SWEEP, outputs)
    assert deviations[5] == pytest.approx(100 * 0.0058 / 0.58, rel=1e-6)


@pytest.mark.parametrize("dc_ff, vod_v", [
    ([0.0, 200.0], [0.0, 0.48]),
    ([0.0, 100.0, 100.0], [0.0, 0.24, 0.24]),
    ([-200.0, 0.0, 200.0], [-0.48, 0.0, 0.0]),
    ([-200.0, 0.0, 200.0], [-0.48, 0.0]),
    ([-200.0, 0.0, 200.0], [-0.48, math.nan, 0.48]),
])
def test_deviation_of_bad_sweep_fails(dc_ff, vod_v):
    with pytest.raises(ValueError):
        plots.endpoint_deviation_pct(dc_ff, vod_v)


def test_transfer_plot(tmp_path):
    path = tmp_path / "transfer.png"
    curves = {"tt": (SWEEP, [2.4e-3 * c for c in SWEEP]),
              "ff_cold": (SWEEP, [2.6e-3 * c + 2e-8 * c * c for c in SWEEP])}
    size = plots.plot_transfer(curves, str(path))
    assert size == written(path)


def test_transfer_plot_without_corners_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.plot_transfer({}, str(tmp_path / "transfer.png"))
    assert not (tmp_path / "transfer.png").exists()


# settling

def step_record(final=0.487, tau=30e-9):
    time_s = [k * 1e-9 for k in range(1000)]
    vod_v = [final * (1 - math.exp(-t / tau)) for t in time_s]
    return time_s, vod_v


def test_settling_plot(tmp_path):
    time_s, vod_v = step_record()
    path = tmp_path / "settling.png"
    size = plots.plot_settling(time_s, vod_v, 0.487, 0.487, str(path))
    assert size == written(path)


def test_settling_plot_of_step_to_zero(tmp_path):
    time_s, vod_v = step_record()
    vod_v = [0.487 - v for v in vod_v]
    path = tmp_path / "settling.png"
    size = plots.plot_settling(time_s, vod_v, 0.0, 0.487, str(path), title="Step to +0 fF")
    assert size == written(path)


@pytest.mark.parametrize("final_v, full_scale_v", [(0.487, 0.0), (math.nan, 0.487), (0.487, math.inf)])
def test_settling_plot_without_final_or_full_scale_fails(tmp_path, final_v, full_scale_v):
    time_s, vod_v = step_record()
    with pytest.raises(ValueError):
        plots.plot_settling(time_s, vod_v, final_v, full_scale_v, str(tmp_path / "settling.png"))


def test_settling_plot_with_falling_time_fails(tmp_path):
    time_s, vod_v = step_record()
    time_s[10], time_s[11] = time_s[11], time_s[10]
    with pytest.raises(ValueError):
        plots.plot_settling(time_s, vod_v, 0.487, 0.487, str(tmp_path / "settling.png"))


def test_judged_step_picks_largest_error_in_either_order():
    capacitances = [200.0, 0.0, -200.0]
    firsts = [0.4869, 0.0004, -0.4871]
    references = [0.4870, 0.0, -0.4870]
    assert plots.judged_step(0.0004, capacitances, firsts, references) == (0.0, 0.0, 0.4870)
    assert plots.judged_step(0.0004, capacitances[::-1], firsts[::-1], references[::-1]) == (0.0, 0.0, 0.4870)
    firsts[0] = 0.4860
    assert plots.judged_step(0.4860, capacitances, firsts, references) == (200.0, 0.4870, 0.4870)


@pytest.mark.parametrize("last_v, capacitances, firsts, references", [
    (0.0005, [200.0, 0.0, -200.0], [0.4869, 0.0004, -0.4871], [0.4870, 0.0, -0.4870]),
    (0.0004, [-100.0, 0.0, -200.0], [-0.2434, 0.0004, -0.4871], [-0.2435, 0.0, -0.4870]),
    (0.0004, [200.0, 0.0], [0.4869, 0.0004], [0.4870, 0.0, -0.4870]),
    (0.0004, [], [], []),
])
def test_judged_step_mismatch_fails(last_v, capacitances, firsts, references):
    with pytest.raises(ValueError):
        plots.judged_step(last_v, capacitances, firsts, references)


# noise

def test_noise_plot(tmp_path):
    path = tmp_path / "noise.png"
    size = plots.plot_noise({"reset": 0.15, "transfer": 0.13}, str(path))
    assert size == written(path)


@pytest.mark.parametrize("terms", [{}, {"reset": -0.1}, {"reset": math.nan}])
def test_noise_plot_bad_terms_fail(tmp_path, terms):
    with pytest.raises(ValueError):
        plots.plot_noise(terms, str(tmp_path / "noise.png"))


# loop gain

def two_pole_loop(gain, first_pole_hz, second_pole_hz):
    frequency = [10 ** (3 + k / 20) for k in range(121)]
    gains = [gain / ((1 + 1j * f / first_pole_hz) * (1 + 1j * f / second_pole_hz)) for f in frequency]
    return frequency, gains


def test_unwrapped_phase_runs_past_minus_180():
    gains = [cmath.exp(1j * math.radians(-10.0 * k)) for k in range(30)]
    phases = plots.unwrapped_phase_deg(gains)
    assert phases[-1] == pytest.approx(-290.0)
    assert phases[18] == pytest.approx(-180.0)


def test_loop_plot(tmp_path):
    loops = {"differential, phase 2": two_pole_loop(1e3, 3e3, 10e6),
             "common mode, phase 2": two_pole_loop(300.0, 5e3, 8e6)}
    margins = {"differential, phase 2": (3.0e6, 73.0), "common mode, phase 2": (1.5e6, 80.0)}
    path = tmp_path / "loop.png"
    size = plots.plot_loops(loops, margins, str(path))
    assert size == written(path)


def test_loop_plot_without_margin_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.plot_loops({"differential": two_pole_loop(1e3, 3e3, 10e6)}, {},
                         str(tmp_path / "loop.png"))


# layout

def rectangle(left, bottom, right, top):
    return [[(left, bottom), (right, bottom), (right, top), (left, top)]]


def synthetic_cell():
    shapes = {"diff": [rectangle(2 + 6 * k, 2, 6 + 6 * k, 8) for k in range(5)],
              "poly": [rectangle(3.8 + 6 * k, 1, 4.2 + 6 * k, 9) for k in range(5)],
              "met1": [rectangle(0, 10, 32, 12), rectangle(0, 0, 32, 1)],
              "met3": [[[(0, 14), (32, 14), (32, 30), (0, 30)], [(4, 18), (28, 18), (28, 26), (4, 26)]]]}
    return (0.0, 0.0, 32.0, 30.0), shapes


def test_layout_plot(tmp_path):
    box, shapes = synthetic_cell()
    path = tmp_path / "layout.png"
    size = plots.plot_layout("cell", box, shapes, str(path))
    assert size == written(path)


@pytest.mark.parametrize("flip", [False, True])
def test_layout_plot_draws_holes_open(flip):
    import matplotlib.pyplot as plt
    from matplotlib.collections import PathCollection

    hull = [(0, 0), (10, 0), (10, 10), (0, 10)]
    hole = [(3, 3), (7, 3), (7, 7), (3, 7)]
    if flip:
        hull.reverse()
    figure = plt.figure(figsize=(1, 1), dpi=100)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.add_collection(PathCollection([plots.ring_path([hull, hole])], facecolors="black",
                                       edgecolors="none"))
    axes.set_xlim(0, 10)
    axes.set_ylim(0, 10)
    axes.axis("off")
    figure.canvas.draw()
    pixels = numpy.asarray(figure.canvas.buffer_rgba())
    plt.close(figure)
    assert pixels[50, 50][0] == 255
    assert pixels[50, 15][0] == 0


@pytest.mark.parametrize("change", ["no devices", "no wiring", "unknown layer", "empty box", "tiny"])
def test_layout_plot_bad_cell_fails(tmp_path, change):
    box, shapes = synthetic_cell()
    if change == "no devices":
        shapes = {"met1": shapes["met1"]}
    elif change == "no wiring":
        shapes = {"diff": shapes["diff"]}
    elif change == "unknown layer":
        shapes["met9"] = shapes.pop("met3")
    elif change == "empty box":
        box = (0.0, 0.0, 0.0, 30.0)
    else:
        box = (0.0, 0.0, 3200.0, 3000.0)
    with pytest.raises(ValueError):
        plots.plot_layout("cell", box, shapes, str(tmp_path / "layout.png"))


# model spectrum

def synthetic_spectrum():
    frequency = [k * 31.25e3 / 1024 for k in range(1, 513)]
    level = [-110.0 + 3 * math.sin(k) for k in range(len(frequency))]
    level[33] = -0.9
    return frequency, level


def test_spectrum_plot(tmp_path):
    frequency, level = synthetic_spectrum()
    path = tmp_path / "spectrum.png"
    size = plots.plot_spectrum(frequency, level, 62.3, str(path))
    assert size == written(path)


@pytest.mark.parametrize("change", ["short", "falling", "negative", "nan level", "nan sndr"])
def test_spectrum_plot_bad_input_fails(tmp_path, change):
    frequency, level = synthetic_spectrum()
    sndr = 62.3
    if change == "short":
        level = level[:-1]
    elif change == "falling":
        frequency[4], frequency[5] = frequency[5], frequency[4]
    elif change == "negative":
        frequency = [f - 100.0 for f in frequency]
    elif change == "nan level":
        level[3] = math.nan
    else:
        sndr = math.nan
    with pytest.raises(ValueError):
        plots.plot_spectrum(frequency, level, sndr, str(tmp_path / "spectrum.png"))


# run folders and output files

@pytest.mark.parametrize("name", ["ss_hot_temp_105", "ss_hot_temp_105.0"])
def test_run_folder_names_the_temperature(tmp_path, name):
    folder = tmp_path / "spec" / "noise" / name
    folder.mkdir(parents=True)
    (tmp_path / "spec" / "noise" / "ss_hot_temp_-40.0").mkdir()
    assert plots.run_folder(str(tmp_path), "noise", "ss_hot", at="temp=105") == str(folder)
    with pytest.raises(plots.PlotError):
        plots.run_folder(str(tmp_path), "noise", "ss_hot")
    with pytest.raises(plots.PlotError):
        plots.run_folder(str(tmp_path), "noise", "ss_hot", at="temp=27")


def test_run_folder_with_two_matches_fails(tmp_path):
    for name in ("ss_hot_temp_105", "ss_hot_temp_105.0"):
        (tmp_path / "spec" / "noise" / name).mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.run_folder(str(tmp_path), "noise", "ss_hot", at="temp=105")


def test_printed_figure(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nsndr_model,ss_hot,55.0,dB,model\nsndr_model,tt,61.5,dB,model\n")
    assert plots.printed_figure(str(tmp_path), "sndr_model", "tt") == 61.5
    with pytest.raises(plots.PlotError):
        plots.printed_figure(str(tmp_path), "sndr_model", "ff_cold")


@pytest.mark.parametrize("text", [None, "row,where,value\nsndr_model,tt,nan-ish\n"])
def test_printed_figure_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "spec").mkdir()
        (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.printed_figure(str(tmp_path), "sndr_model", "tt")


def test_missing_measure_function_fails():
    with pytest.raises(plots.PlotError):
        plots.measure_function("measure.table", "no_such_function")
    with pytest.raises(plots.PlotError):
        plots.measure_function("measure.no_such_module", "spectrum")


def test_blank_image_has_no_ink(tmp_path):
    from PIL import Image

    path = tmp_path / "blank.png"
    Image.new("RGB", (800, 500), "white").save(path)
    assert plots.ink_fraction(str(path)) == 0.0
    image = Image.new("RGB", (800, 500), "white")
    image.paste((0, 0, 0), (0, 0, 400, 500))
    image.save(path)
    assert plots.ink_fraction(str(path)) == pytest.approx(0.5)
    assert plots.ink_fraction(str(path), (0, 0, 200, 100)) == pytest.approx(1.0)
