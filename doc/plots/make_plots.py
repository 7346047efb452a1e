#!/usr/bin/env python3
"""hosta-charge datasheet plots"""

import argparse
import csv
import importlib
import io
import math
import os
import shutil
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.patches import Patch
from matplotlib.path import Path
from matplotlib.collections import PathCollection
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from measure.loop import unwrapped_phase_deg  # noqa: E402
from measure.table import TableError  # noqa: E402

CONFIG = "signoff/hosta_charge.toml"
RUNS = os.path.join(ROOT, "build", "datasheet")
PLOTS = os.path.join(ROOT, "doc", "plots")
GDS = os.path.join(ROOT, "build", "gds")

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
MAX_BYTES = 100_000
MIN_INK = 0.02
MIN_LAYOUT_INK = 0.2

# the worst INL corner of the last sign-off run, drawn beside tt
INL_CORNERS = ["tt", "ff_cold"]
NOISE_LIMIT_FF = 0.3
SETTLE_BAND_PCT = 0.1
NOISE_AT = "temp=105"
CELLS = ["ota", "sc_cmfb", "tg_switch", "cap_array", "phase_generator", "excitation_driver"]
LOOP_LABELS = {"diff_p2": "differential, phase 2", "cm_p2": "common mode, phase 2",
               "diff_p1": "differential, reset phase"}

# drawn layers, bottom first: name, GDS layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, "#b9c7a5"),
    ("diff", 65, 20, "#2e9e3e"),
    ("tap", 65, 44, "#1d5e27"),
    ("poly", 66, 20, "#d62728"),
    ("li1", 67, 20, "#9467bd"),
    ("met1", 68, 20, "#1f77b4"),
    ("met2", 69, 20, "#e377c2"),
    ("met3", 70, 20, "#17becf"),
    ("capm", 89, 44, "#ff7f0e"),
    ("met4", 71, 20, "#8c6d31"),
]
DEVICE_LAYERS = {"diff", "poly", "capm"}
WIRING_LAYERS = {"li1", "met1", "met2", "met3", "met4"}


class PlotError(Exception):
    """A bench run or a read that a plot needs has failed."""


# output files

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save_png(figure, path):
    """Write the figure as a palette PNG and return its size in bytes."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)

    # quantize to a palette to keep dense layout images small
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, format="PNG", optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise ValueError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return size


def ink_fraction(path, box=None):
    """Share of the pixels of a PNG, or of a box (left, top, right, bottom) in it, that are not white."""
    image = Image.open(path).convert("L")
    if box is not None:
        image = image.crop(box)
    histogram = image.histogram()
    return 1.0 - sum(histogram[250:]) / sum(histogram)


def add_note(figure, note):
    """Name the view and corner under the plots."""
    if note:
        figure.supxlabel(note, fontsize=8, color="dimgrey")


def check_curve(x, y, name):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError(f"{name}: need at least two points, one value each")
    if not all(math.isfinite(value) for value in list(x) + list(y)):
        raise ValueError(f"{name}: a value is not finite")


# plots

def endpoint_deviation_pct(dc_ff, vod_v):
    """Distance from the endpoint line in % of the output at the most positive dC, by dC."""
    check_curve(dc_ff, vod_v, "transfer")
    if len(dc_ff) < 3:
        raise ValueError("transfer: an INL needs at least three points")
    points = sorted(zip(dc_ff, vod_v))
    if len({c for c, _ in points}) != len(points):
        raise ValueError("transfer: a dC value is repeated")
    (c_low, v_low), (c_high, v_high) = points[0], points[-1]
    if v_high == 0:
        raise ValueError("transfer: the full-scale output is zero")
    slope = (v_high - v_low) / (c_high - c_low)
    capacitances = [c for c, _ in points]
    deviations = [100.0 * (v - v_low - slope * (c - c_low)) / abs(v_high) for c, v in points]
    return capacitances, deviations


def plot_transfer(curves, path, note=""):
    """Output and INL against dC, one curve per corner; curves is {corner: (dc_ff, vod_v)}."""
    if not curves:
        raise ValueError("transfer: no corners")
    figure, (output_axes, inl_axes) = new_figure(1, 2)
    for corner, (dc_ff, vod_v) in curves.items():
        capacitances, deviations = endpoint_deviation_pct(dc_ff, vod_v)
        outputs = [1e3 * v for _, v in sorted(zip(dc_ff, vod_v))]
        worst = max(abs(d) for d in deviations)
        output_axes.plot(capacitances, outputs, marker="o", markersize=4, label=corner)
        inl_axes.plot(capacitances, deviations, marker="o", markersize=4,
                      label=f"{corner}, INL {worst:.3g} % FS")

    output_axes.set_xlabel("ΔC (fF)")
    output_axes.set_ylabel("differential output (mV)")
    output_axes.set_title("Transfer curve")
    inl_axes.axhline(0.0, color="black", linewidth=0.6)
    inl_axes.set_xlabel("ΔC (fF)")
    inl_axes.set_ylabel("deviation from endpoint line (% FS)")
    inl_axes.set_title("INL, FS = output at +200 fF")
    for axes in (output_axes, inl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    add_note(figure, note)
    figure.tight_layout()
    return save_png(figure, path)


def plot_settling(time_s, vod_v, final_v, full_scale_v, path, title="Full-scale step", note="",
                  band_pct=SETTLE_BAND_PCT):
    """Output through a step whose record ends at the end of phase 2, and a zoom on that end.

    The band is band_pct of full_scale_v on either side of final_v, the settled
    output after the step.
    """
    check_curve(time_s, vod_v, "settling")
    if any(b <= a for a, b in zip(time_s, time_s[1:])):
        raise ValueError("settling: time must rise")
    if not (math.isfinite(final_v) and math.isfinite(full_scale_v)) or full_scale_v == 0:
        raise ValueError("settling: the final value or full scale is missing")
    band = abs(full_scale_v) * band_pct / 100.0
    end_s = time_s[-1]
    figure, (whole_axes, zoom_axes) = new_figure(1, 2)

    # draw the whole step
    whole_axes.plot([1e6 * t for t in time_s], [1e3 * v for v in vod_v], linewidth=1.0)
    whole_axes.axhline(1e3 * final_v, color="grey", linestyle=":", linewidth=0.8,
                       label="final value")
    whole_axes.set_xlabel("time (µs)")
    whole_axes.set_ylabel("differential output (mV)")
    whole_axes.set_title(title)
    whole_axes.legend(fontsize=8)

    # zoom from where the output enters four times the band to the end
    outside = [t for t, v in zip(time_s, vod_v) if abs(v - final_v) > 4 * band]
    start_s = outside[-1] if outside else time_s[0]
    start_s = max(time_s[0], start_s - 0.2 * (end_s - start_s))
    inside = [(t, v) for t, v in zip(time_s, vod_v) if t >= start_s]
    zoom_axes.axhspan(-1e3 * band, 1e3 * band, color="tab:green", alpha=0.2,
                      label=f"±{band_pct:g} % FS")
    zoom_axes.axhline(0.0, color="black", linewidth=0.6)
    zoom_axes.plot([1e9 * (t - end_s) for t, _ in inside],
                   [1e3 * (v - final_v) for _, v in inside], linewidth=1.2, color="tab:blue")
    zoom_axes.set_ylim(-4e3 * band, 4e3 * band)
    zoom_axes.set_xlabel("time to end of phase 2 (ns)")
    zoom_axes.set_ylabel("error from final value (mV)")
    zoom_axes.set_title(f"End of phase 2, final value {1e3 * final_v:.1f} mV")
    zoom_axes.legend(fontsize=8)
    for axes in (whole_axes, zoom_axes):
        axes.grid(True, alpha=0.3)
    add_note(figure, note)
    figure.tight_layout()
    return save_png(figure, path)


def plot_noise(terms, path, note="", limit_ff=NOISE_LIMIT_FF):
    """Bars of the noise terms in fF rms of dC, their root-sum-square and the limit."""
    if not terms:
        raise ValueError("noise: no terms")
    for name, value in terms.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise: term {name} is {value}")
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    names = list(terms) + ["root-sum-square"]
    values = list(terms.values()) + [total]
    colours = ["tab:blue"] * len(terms) + ["tab:orange"]

    figure, axes = new_figure()
    bars = axes.bar(names, values, color=colours)
    axes.bar_label(bars, fmt="%.3f", fontsize=9)
    axes.axhline(limit_ff, color="tab:red", linestyle="--", label=f"limit {limit_ff:g} fF")
    axes.set_ylabel("input-referred noise (fF rms of ΔC)")
    axes.set_ylim(0, 1.2 * max(values + [limit_ff]))
    axes.set_title("Noise per sample, estimate from .noise and kT/C")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    add_note(figure, note)
    figure.tight_layout()
    return save_png(figure, path)


def plot_loops(loops, margins, path, note=""):
    """Bode plot of each loop gain with its crossover marked.

    loops is {label: (frequency_hz, complex gain)} and margins is
    {label: (unity-gain frequency in Hz, phase margin in degrees)}.
    """
    if not loops:
        raise ValueError("loops: none")
    figure, (magnitude_axes, phase_axes) = new_figure(2, 1, sharex=True)
    for label, (frequency_hz, gains) in loops.items():
        check_curve(frequency_hz, [abs(g) for g in gains], label)
        if label not in margins:
            raise ValueError(f"loops: no margin for {label}")
        if min(abs(g) for g in gains) <= 0:
            raise ValueError(f"loops: {label} has a zero gain")
        crossover_hz, margin_deg = margins[label]
        text = f"{label}: {crossover_hz / 1e6:.3g} MHz, PM {margin_deg:.1f}°"
        line, = magnitude_axes.semilogx(frequency_hz, [20 * math.log10(abs(g)) for g in gains],
                                        label=text)
        phase_axes.semilogx(frequency_hz, unwrapped_phase_deg(gains), color=line.get_color())
        magnitude_axes.plot(crossover_hz, 0.0, "o", color=line.get_color())
        phase_axes.plot(crossover_hz, margin_deg - 180.0, "o", color=line.get_color())

    magnitude_axes.axhline(0.0, color="black", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.set_title("Loop gain")
    magnitude_axes.legend(fontsize=8)
    phase_axes.axhline(-180.0, color="black", linewidth=0.6)
    phase_axes.set_ylabel("phase of T (°)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    add_note(figure, note)
    figure.tight_layout()
    return save_png(figure, path)


def ring_path(rings):
    """One path from a hull and its holes, each a list of (x, y) points."""
    vertices, codes = [], []
    for index, ring in enumerate(rings):
        if len(ring) < 3:
            raise ValueError("layout: a polygon ring has fewer than three points")

        # wind holes against the hull, because matplotlib fills by the nonzero rule
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(ring, list(ring[1:]) + [ring[0]]))
        if (area < 0) == (index == 0):
            ring = list(reversed(ring))
        vertices.extend(list(ring) + [ring[0]])
        codes.extend([Path.MOVETO] + [Path.LINETO] * (len(ring) - 1) + [Path.CLOSEPOLY])
    return Path(vertices, codes)


def plot_layout(cell, box, shapes, path):
    """Drawn shapes of one cell in the fixed layer colours.

    box is (left, bottom, right, top) in µm, and shapes is {layer name: [polygon]},
    where a polygon is a list of rings in µm, its hull first and then its holes.
    """
    left, bottom, right, top = box
    if not (right > left and top > bottom):
        raise ValueError(f"layout: {cell} has an empty box")
    unknown = set(shapes) - {name for name, _, _, _ in LAYERS}
    if unknown:
        raise ValueError(f"layout: unknown layers {', '.join(sorted(unknown))}")
    drawn = {name for name, polygons in shapes.items() if polygons}
    if not drawn & DEVICE_LAYERS:
        raise ValueError(f"layout: {cell} has no device layer")
    if not drawn & WIRING_LAYERS:
        raise ValueError(f"layout: {cell} has no wiring layer")

    figure, axes = new_figure()
    handles = []
    for name, _, _, colour in LAYERS:
        polygons = shapes.get(name, [])
        if not polygons:
            continue
        filled = name != "nwell"
        collection = PathCollection([ring_path(rings) for rings in polygons],
                                    facecolors=colour if filled else "none",
                                    edgecolors=colour, linewidths=0.4,
                                    alpha=0.45 if filled else 1.0)
        axes.add_collection(collection)
        handles.append(Patch(facecolor=colour if filled else "none", edgecolor=colour,
                             alpha=0.6 if filled else 1.0, label=name))

    margin = 0.03 * max(right - left, top - bottom)
    axes.set_xlim(left - margin, right + margin)
    axes.set_ylim(bottom - margin, top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{cell}, {right - left:.2f} × {top - bottom:.2f} µm")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8)
    figure.tight_layout()

    # find the cell's place in the image before the figure is closed
    figure.canvas.draw()
    x0, y0, x1, y1 = axes.get_window_extent().extents
    height = figure.bbox.height
    size = save_png(figure, path)

    # check that the cell fills its frame with shapes
    frame = (round(x0) + 2, round(height - y1) + 2, round(x1) - 2, round(height - y0) - 2)
    covered = ink_fraction(path, frame)
    if covered < MIN_LAYOUT_INK:
        os.remove(path)
        raise ValueError(f"layout: {cell} covers {100 * covered:.1f} % of its frame")
    return size


def plot_spectrum(frequency_hz, level_dbfs, sndr_db, path, note=""):
    """Output spectrum of the model in dBFS, with its SNDR in the title."""
    check_curve(frequency_hz, level_dbfs, "spectrum")
    if any(b <= a for a, b in zip(frequency_hz, frequency_hz[1:])):
        raise ValueError("spectrum: frequencies must rise")
    if frequency_hz[0] < 0:
        raise ValueError("spectrum: a frequency is negative")
    if not math.isfinite(sndr_db):
        raise ValueError(f"spectrum: SNDR is {sndr_db}")
    figure, axes = new_figure()
    axes.plot([f / 1e3 for f in frequency_hz], level_dbfs, linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Model output spectrum, SNDR {sndr_db:.1f} dB")
    axes.grid(True, alpha=0.3)
    add_note(figure, note)
    figure.tight_layout()
    return save_png(figure, path)


# bench runs

def run_folder(out, bench, corner, at=None):
    """The run folder of one bench at one corner, and at one key=value setting, in a signoff out folder."""
    runs = os.path.join(out, "spec", bench)
    if at is None:
        folder = os.path.join(runs, corner)
        if not os.path.isdir(folder):
            raise PlotError(f"{bench} at {corner}: no run folder {folder}")
        return folder

    # compare values as numbers, because signoff sim can name the folder temp_105.0
    key, value = at.split("=")
    prefix = f"{corner}_{key}_"
    found = []
    for name in sorted(os.listdir(runs)) if os.path.isdir(runs) else []:
        if name.startswith(prefix):
            try:
                if float(name[len(prefix):]) == float(value):
                    found.append(os.path.join(runs, name))
            except ValueError:
                continue
    if len(found) != 1:
        raise PlotError(f"{bench} at {corner}, {at}: {len(found)} run folders in {runs}")
    return found[0]


def run_bench(bench, corners, jobs, at=None):
    """Run one bench through signoff into its own out folder and return the folder."""
    out = os.path.join(RUNS, bench)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(RUNS, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
    if at:
        command += ["--at", at]
    log = os.path.join(RUNS, f"{bench}.log")
    print(f"datasheet: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w", encoding="utf-8") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"datasheet: {bench} finished in {time.monotonic() - start:.0f} s, exit {status}", flush=True)
    if status != 0:
        with open(log, encoding="utf-8") as handle:
            sys.stdout.write("".join(handle.readlines()[-15:]))
        raise PlotError(f"{bench}: signoff sim exited {status}, see {log}")
    return out


def measure_function(module_name, function_name):
    """A function of the measure package; a missing one is a failure of its plot."""
    try:
        module = importlib.import_module(module_name)
    except ImportError as error:
        raise PlotError(f"{module_name} cannot be imported: {error}") from None
    function = getattr(module, function_name, None)
    if not callable(function):
        raise PlotError(f"{module_name} has no function {function_name}")
    return function


def printed_figure(folder, row, where):
    """A row's figure from the values table that signoff sim leaves in its out folder."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, encoding="utf-8", newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row and record.get("where") == where:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise PlotError(f"{path}: {row} at {where} is '{record['value']}'")
                return value
    raise PlotError(f"{path}: no row {row} at {where}")


# steps

def step_transfer(jobs):
    samples = measure_function("measure.inl", "samples")
    out = run_bench("inl", INL_CORNERS, jobs)
    curves = {corner: samples(run_folder(out, "inl", corner)) for corner in INL_CORNERS}
    return [("transfer_inl.png", plot_transfer, (curves,),
             {"note": f"extracted core, {' and '.join(INL_CORNERS)}, inl bench"},
             f"inl at {', '.join(INL_CORNERS)}")]


def judged_step(last_v, capacitances, firsts, references):
    """dC, settled output and full scale of the step with the largest settling error.

    last_v is the last value of the step record, which must be that step's
    first sample.
    """
    if not (len(capacitances) == len(firsts) == len(references)) or not capacitances:
        raise ValueError("settle: need one first sample and one reference for every step")
    errors = [abs(first - reference) for first, reference in zip(firsts, references)]
    worst = errors.index(max(errors))
    if not math.isclose(last_v, firsts[worst], rel_tol=0, abs_tol=1e-9):
        raise ValueError(f"settle: the step record ends at {last_v:.9g} V, "
                         f"not at the first sample {firsts[worst]:.9g} V after the worst step")
    top = capacitances.index(max(capacitances))
    if capacitances[top] <= 0:
        raise ValueError("settle: no step to a positive dC, so no full scale")
    return capacitances[worst], references[worst], references[top]


def step_settling(jobs):
    step_wave = measure_function("measure.settle", "step_wave")
    samples = measure_function("measure.settle", "samples")
    out = run_bench("settle", ["tt"], jobs)
    folder = run_folder(out, "settle", "tt")
    time_s, vod_v = step_wave(folder)
    check_curve(time_s, vod_v, "settling")
    capacitance, final_v, full_scale_v = judged_step(vod_v[-1], *samples(folder))
    return [("settling.png", plot_settling, (time_s, vod_v, final_v, full_scale_v),
             {"title": f"Step to {capacitance:+.0f} fF", "note": "extracted core, tt, settle bench"},
             "settle at tt")]


def step_noise(jobs):
    breakdown = measure_function("measure.noise", "breakdown")
    out = run_bench("noise", ["ss_hot"], jobs, at=NOISE_AT)
    terms = breakdown(run_folder(out, "noise", "ss_hot", at=NOISE_AT))
    return [("noise.png", plot_noise, (terms,),
             {"note": "extracted core, ss_hot at 105 °C, noise bench"}, f"noise at ss_hot, {NOISE_AT}")]


def step_loops(jobs):
    loop_gains = measure_function("measure.loop", "loop_gains")
    phase_margins = measure_function("measure.loop", "phase_margins")
    out = run_bench("stability", ["tt"], jobs)
    gains = loop_gains(run_folder(out, "stability", "tt"))
    loops, margins = {}, {}
    for name, label in LOOP_LABELS.items():
        if name not in gains:
            raise PlotError(f"stability: no loop {name}")
        loops[label] = gains[name]
        margins[label] = min(phase_margins(*gains[name]), key=lambda item: item[1])
    return [("loop_gain.png", plot_loops, (loops, margins),
             {"note": "extracted core, tt, stability bench"}, "stability at tt")]


def layout_shapes(gds):
    """Bounding box and merged shapes by layer of the top cell of a GDS, in µm."""
    try:
        import klayout.db as db
    except ImportError:
        raise PlotError(f"klayout.db cannot be imported by {sys.executable}") from None
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells")
    top = tops[0]
    box = top.dbbox()
    shapes = {}
    for name, number, datatype, _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        polygons = []
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            rings = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]]
            for hole in range(polygon.holes()):
                rings.append([(p.x * layout.dbu, p.y * layout.dbu)
                              for p in polygon.each_point_hole(hole)])
            polygons.append(rings)
        shapes[name] = polygons
    return top.name, (box.left, box.bottom, box.right, box.top), shapes


def step_layout(jobs):
    plots = []
    for cell in CELLS:
        gds = os.path.join(GDS, f"{cell}.gds")
        name, box, shapes = layout_shapes(gds)
        if name != cell:
            raise PlotError(f"{gds}: top cell {name}, expected {cell}")
        plots.append((f"layout_{cell}.png", plot_layout, (cell, box, shapes), {},
                      os.path.relpath(gds, ROOT)))
    return plots


def step_spectrum(jobs):
    spectrum = measure_function("measure.model", "spectrum")
    out = run_bench("model", ["tt"], jobs)
    frequency_hz, level_dbfs = spectrum(run_folder(out, "model", "tt"))
    sndr_db = printed_figure(out, "sndr_model", "tt")
    return [("model_spectrum.png", plot_spectrum, (frequency_hz, level_dbfs, sndr_db),
             {"note": "real-number model, tt, model bench"}, "model at tt")]


STEPS = {
    "transfer": (step_transfer, ["transfer_inl.png"]),
    "settling": (step_settling, ["settling.png"]),
    "noise": (step_noise, ["noise.png"]),
    "loops": (step_loops, ["loop_gain.png"]),
    "layout": (step_layout, [f"layout_{cell}.png" for cell in CELLS]),
    "spectrum": (step_spectrum, ["model_spectrum.png"]),
}


def main():
    parser = argparse.ArgumentParser(description="Run the benches that the datasheet plots "
                                     "show and write the plots into doc/plots.")
    parser.add_argument("steps", nargs="*", metavar="STEP",
                        help=f"some of {', '.join(STEPS)} (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim jobs")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.steps if name not in STEPS]
    if unknown:
        parser.error(f"unknown steps {', '.join(unknown)}")
    steps = arguments.steps or list(STEPS)

    failed = []
    for name in steps:
        print(f"datasheet: step {name}", flush=True)
        step, files = STEPS[name]

        # remove the old plots first, so that a failed step leaves none behind
        for file_name in files:
            if os.path.exists(os.path.join(PLOTS, file_name)):
                os.remove(os.path.join(PLOTS, file_name))
        try:
            for file_name, plot, data, options, source in step(arguments.jobs):
                path = os.path.join(PLOTS, file_name)
                size = plot(*data, path, **options)
                if ink_fraction(path) < MIN_INK:
                    raise PlotError(f"{path} is nearly blank")
                print(f"datasheet: wrote doc/plots/{file_name} ({size} bytes) from {source}",
                      flush=True)
        except (PlotError, TableError, ValueError, OSError) as error:
            print(f"datasheet: step {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)

    if failed:
        print(f"datasheet: failed steps: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)
    print("datasheet: every plot written")


if __name__ == "__main__":
    main()
