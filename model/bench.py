"""Model bench: parameters from the blocks, the model, and the transistors at full scale."""

import math
import os
import re
import subprocess
import sys

from measure import injection, model, noise, wave
from measure.channel import sensitivity_mv_ff
from measure.table import TableError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
SOURCES = [os.path.join(ROOT, "model", "charge_amplifier.sv"),
           os.path.join(ROOT, "model", "charge_amplifier_run.sv")]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

FULL_SCALE_FF = 200.0
SINE_SHARE = 0.9
SINE_HZ = 1e3
AVERAGE = 16
RECORD = 4096
HARMONICS = 5
SWING_POINTS = 21
SEED = 1

# run parameters that signoff may set, with the benches' defaults
RUN_DEFAULTS = {"range": 0.0, "period": 2e-6, "ibias": 10e-6}
PERIODS = (2e-6, 8e-6)

# p2 starts at most a gap after p1 falls and the strobe leads its end by at
# most the strobe lead, the upper limits of the gap_p1_p2 and strobe_lead rows
NONOVERLAP_NS = 30.0
STROBE_LEAD_NS = 6.0

# The floating C2X nodes' two readings of the low-range island must agree.
FLOAT_TOLERANCE_FF = 0.5

# SPICE scale suffixes
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    """A simulation that failed or left no result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (2u, 10meg, 1.0)."""
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise BenchError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"'{text}' is not finite")
    return value


def header_parameters(header):
    """The header's .param lines, in order, and the value that each name gets last."""
    lines = []
    values = {}
    with open(header, encoding="utf-8") as handle:
        for line in handle:
            if not re.match(r"\s*\.param\s", line, re.IGNORECASE):
                continue
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
            if not pairs:
                raise BenchError(f"{header}: unreadable line '{line.strip()}'")
            lines.append(line.strip())
            values.update((name.lower(), value) for name, value in pairs)
    return lines, values


def run_conditions(environ, values):
    """Range, clock period and bias of the run, from the environment and the header.

    signoff sets each one that a row or corner gives both as SIGNOFF_NAME and
    as a .param line of the header, and the two must agree. One that is set
    nowhere keeps the benches' default.
    """
    conditions = {}
    for name, default in RUN_DEFAULTS.items():
        setting = environ.get(f"SIGNOFF_{name.upper()}") or None
        line = values.get(name)
        if (setting is None) != (line is None):
            raise BenchError(f"{name} is set in the {'environment' if line is None else 'header'} alone")
        if setting is None:
            conditions[name] = default
            continue
        conditions[name] = spice_number(setting)
        if spice_number(line) != conditions[name]:
            raise BenchError(f"{name} is {setting} in the environment and {line} in the header")
    if conditions["range"] not in (0.0, 1.0):
        raise BenchError(f"range {conditions['range']:g} is neither 0 nor 1")
    if not PERIODS[0] * (1 - 1e-9) <= conditions["period"] <= PERIODS[1] * (1 + 1e-9):
        raise BenchError(f"a clock period of {conditions['period']:g} s is outside "
                         f"{PERIODS[0]:g} s to {PERIODS[1]:g} s")
    if conditions["ibias"] <= 0:
        raise BenchError(f"ibias {conditions['ibias']:g} A must be positive")
    return conditions


def deck_text(body, header, netlist, parameters):
    """A deck of the header, the netlist and the body, with the run's parameters after the body.

    A deck sets its own defaults (.param range=0), which would override the
    header's if they came last, so the header's .param lines are repeated
    ahead of the body's .end.
    """
    title, rest = body.split("\n", 1) if "\n" in body else (body, "")
    lines = rest.splitlines()
    ends = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*\.end\s*", line, re.IGNORECASE)]
    if not ends:
        raise BenchError(f"deck '{title}' has no .end line")
    last = ends[-1]
    lines[last:last] = ["* the run's parameters, after the deck's own"] + list(parameters)
    return f"{title}\n.include {header}\n.include {netlist}\n" + "\n".join(lines) + "\n"


def listed_cells(netlist):
    """Names of the cells that signoff supplies in its netlist."""
    with open(netlist, encoding="utf-8") as handle:
        return {match.group(1).lower() for match in
                (re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE) for line in handle) if match}


def expand(path, cells):
    """Deck text with every .include inlined, less the schematics of the supplied cells."""
    lines = []
    folder = os.path.dirname(path)
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = os.path.normpath(os.path.join(folder, match.group(1).strip("'\"")))
            stem = os.path.splitext(os.path.basename(target))[0].lower()
            if stem in cells and os.path.dirname(target) == os.path.join(ROOT, "spice"):
                lines.append(f"* {os.path.relpath(target, ROOT)} comes from the sign-off netlist")
                continue
            if not os.path.isfile(target):
                raise BenchError(f"{path}: included file {target} is missing")
            lines.append(f"* from {os.path.relpath(target, ROOT)}")
            lines.extend(expand(target, cells).splitlines())
    return "\n".join(lines) + "\n"


def run_deck(name, source, folder, header, netlist, cells, parameters, replace=None):
    """Write a deck with the corner's header and netlist, run ngspice on it, return its log."""
    body = expand(source, cells)
    for key, value in (replace or {}).items():
        if key not in body:
            raise BenchError(f"{source} has no {key}")
        body = body.replace(key, value)
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(deck_text(body, header, netlist, parameters))
    log = os.path.join(folder, f"{name}.log")
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log, encoding="utf-8", errors="replace").read() if os.path.isfile(log) else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}, see {log}")
    for pattern in (r"^\s*error", r"simulation\(s\) aborted", r"timestep too small", r"singular matrix"):
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{name}: '{pattern}' in {log}")
    return text


def ac_current(folder, file_name, vector):
    data = wave.read_wrdata(os.path.join(folder, file_name), ["frequency", vector])
    if len(data[vector]) != 1:
        raise TableError(f"{file_name}: expected one frequency")
    return data["frequency"][0], data[vector][0]


def capacitances(folder, vr, high_range):
    """C2, C2X, Cref, the plate, beta and the input common-mode step of one range.

    In the high range C2X joins C2 in p2, so its outer nodes are at the
    outputs and it adds the whole of itself to the island. In the low range
    the outer nodes float, and C2X adds only its series combination with the
    rest of each node.
    """
    def driven(file_name, vector, drive=1.0):
        frequency, current = ac_current(folder, file_name, vector)
        return model.capacitance_ff(current, drive, frequency, driven=True)

    def coupled(file_name, vector, drive=1.0):
        frequency, current = ac_current(folder, file_name, vector)
        return model.capacitance_ff(current, drive, frequency, driven=False)

    # plates in antiphase: each capacitor less the coupling of its far plate
    feedback = (coupled("cap_feedback.txt", "i(vvgp)") + coupled("cap_feedback.txt", "i(vvgn)", -1.0)) / 2
    extension = (coupled("cap_feedback_x.txt", "i(vvgp)") + coupled("cap_feedback_x.txt", "i(vvgn)", -1.0)) / 2
    extension_node = driven("cap_feedback_x.txt", "i(vc2xp)")
    reference = (coupled("cap_reference.txt", "i(vvgp)") + coupled("cap_reference.txt", "i(vvgn)")) / 2
    plate = (coupled("cap_plate.txt", "i(vsensor_p)") + coupled("cap_plate.txt", "i(vsensor_n)")) / 2

    # island totals with the C2X nodes held and floating
    parts = ["i(vvgp)", "i(vota_inp)", "i(vsw_b)", "i(vsensor_p)"]
    common_held = sum(driven("cap_common.txt", part) for part in parts)
    island_held = sum(driven("cap_differential.txt", part) for part in parts)
    common_float = sum(driven("cap_common_float.txt", part) for part in parts)
    island_float = sum(driven("cap_differential_float.txt", part) for part in parts)

    # the floating runs must lose what the series combination predicts
    floating = model.floating_plate_ff(extension, extension_node)
    lost = island_held - island_float
    if abs(lost - (extension - floating)) > FLOAT_TOLERANCE_FF:
        raise BenchError(f"floating C2X nodes took {lost:.4g} fF off the island, "
                         f"the series combination predicts {extension - floating:.4g} fF")

    total = feedback + extension if high_range else feedback
    island = island_held if high_range else island_float
    common = common_held if high_range else common_float
    return {
        "c2_ff": feedback,
        "c2x_ff": extension,
        "c2x_node_ff": extension_node - extension,
        "c2x_island_ff": extension if high_range else floating,
        "feedback_ff": total,
        "cref_ff": reference,
        "plate_ff": plate,
        "island_common_ff": common,
        "island_ff": island,
        "beta": model.feedback_factor(total, island),
        "dvicm_v": model.input_step_v(plate, reference, common, vr),
    }


def amplifier(folder):
    """Swing gain and unity-gain frequency from the OTA run."""
    swing = wave.read_wrdata(os.path.join(folder, "ota_swing.txt"), ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    vod = [p - n for p, n in zip(swing["v(outp)"], swing["v(outn)"])]
    vid = [p - n for p, n in zip(swing["v(inp)"], swing["v(inn)"])]
    ac = wave.read_wrdata(os.path.join(folder, "ota_gain.txt"), ["frequency", "v(outp)", "v(outn)"])
    gain = [p - n for p, n in zip(ac["v(outp)"], ac["v(outn)"])]
    fit = model.cubic_fit(vod, vid)
    return {
        "a_dc": fit["gain"],
        "a3_per_v2": fit["cubic_per_v2"],
        "fit_residual_v": fit["residual_v"],
        "a_fs": model.swing_gain(vod, vid),
        "a_small": abs(gain[0]),
        "gbw_hz": model.unity_gain_hz(ac["frequency"], gain),
    }


def pedestal(folder, vdd, feedback_ff):
    """Differential pedestal from the island charges across the second fall of p1e."""
    data = wave.read_wrdata(os.path.join(folder, "pedestal_wave.txt"),
                            ["time", "v(p1e)", "i(vsense_p)", "i(vsense_n)"])
    edge = injection.reset_edge(data["time"], data["v(p1e)"], vdd)
    charge_p = injection.island_charge(data["time"], data["i(vsense_p)"], edge)
    charge_n = injection.island_charge(data["time"], data["i(vsense_n)"], edge)
    return model.pedestal_v(charge_p, charge_n, feedback_ff)


def noise_estimate(folder):
    """Input-referred noise per sample, fF of dC, from the noise run at the run's temperature."""
    return noise.terms(noise.read_run(folder))["total"]


def transistor_gain(folder, vdd, full_scale_ff):
    """Sensitivity of the transistor channel from the third and sixth samples."""
    data = wave.read_wrdata(os.path.join(folder, "channel_wave.txt"),
                            ["time", "v(outp)", "v(outn)", "v(sample)"])
    vod = [p - n for p, n in zip(data["v(outp)"], data["v(outn)"])]
    samples = model.strobe_samples(data["time"], vod, data["v(sample)"], vdd / 2)
    if len(samples) < 6:
        raise BenchError(f"the channel gave {len(samples)} samples, expected 6")
    return sensitivity_mv_ff([full_scale_ff, -full_scale_ff], [samples[2], samples[5]]), samples


def run_model(folder, parameters, stimulus, name):
    """Run the model in Icarus on one dC a cycle; return the output samples."""
    stimulus_path = os.path.join(folder, f"{name}_stimulus.txt")
    output_path = os.path.join(folder, f"{name}_output.txt")
    with open(stimulus_path, "w", encoding="utf-8") as handle:
        handle.writelines(f"{value:.9e}\n" for value in stimulus)
    image = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image]
    for key, value in parameters.items():
        command.append(f"-Pcharge_amplifier_run.{key}={value!r}")
    print(f"model: running the model on {len(stimulus)} samples ({name})", flush=True)
    for step in (command + SOURCES, ["vvp", "-n", image, f"+stimulus={stimulus_path}", f"+output={output_path}"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{step[0]} exited {result.returncode}: {result.stderr.strip() or result.stdout.strip()}")
    table = read_table(output_path, ["dc_ff", "vod_v"])
    if len(table["vod_v"]) != len(stimulus):
        raise BenchError(f"the model gave {len(table['vod_v'])} samples for {len(stimulus)}")
    return table["vod_v"]


def sine_records(folder, parameters_model, period, full_scale, model_gain, noise_ff):
    """THD of a noiseless coherent sine and SNDR of the same sine with noise, averaged.

    The harmonics lie near the noise floor of one bin, so THD is taken from
    the noiseless record, where only the cubic term puts power in them.
    """
    clock_hz = 1 / period
    rate = clock_hz / AVERAGE
    cycles = model.coherent_cycles(SINE_HZ, rate, RECORD)
    tone = cycles * rate / RECORD
    amplitude = SINE_SHARE * full_scale
    stimulus = [amplitude * math.sin(2 * math.pi * tone * k / clock_hz) for k in range(RECORD * AVERAGE)]
    clean = model.block_average(run_model(folder, parameters_model, stimulus, "sine_clean"), AVERAGE)
    thd = model.thd_db(clean, cycles, HARMONICS)
    noisy = dict(parameters_model, NOISE_V=model.noise_output_v(noise_ff, model_gain * 1e-3))
    averaged = model.block_average(run_model(folder, noisy, stimulus, "sine"), AVERAGE)
    sndr = model.sndr_db(averaged, cycles)
    with open(os.path.join(folder, "model_sine.txt"), "w", encoding="utf-8") as handle:
        handle.write("vod_v\n" + "".join(f"{value:.12e}\n" for value in averaged))
    with open(os.path.join(folder, "model_record.txt"), "w", encoding="utf-8") as handle:
        handle.write("rate_hz full_scale_v tone_hz cycles\n")
        handle.write(f"{rate:.9e} {model_gain * 1e-3 * full_scale:.9e} {tone:.9e} {cycles}\n")
    print(f"model: sine of {amplitude:g} fF at {tone:.2f} Hz, {cycles} cycles in {RECORD} averages of {AVERAGE}, "
          f"harmonics 2 to {HARMONICS}")
    return {"sndr_db": sndr, "thd_db": thd}


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vr = float(environment("SIGNOFF_VR"))
    cells = listed_cells(netlist)
    parameters, values = header_parameters(header)
    run = run_conditions(os.environ, values)
    high_range = run["range"] == 1.0
    full_scale = FULL_SCALE_FF * (2 if high_range else 1)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    print(f"model: corner {corner}; cells from the sign-off netlist: {', '.join(sorted(cells))}")
    print(f"model: range {run['range']:g} (full scale {full_scale:g} fF), period {run['period']:g} s, "
          f"ibias {run['ibias']:g} A")

    def simulate(name, source, replace=None):
        return run_deck(name, source, folder, header, netlist, cells, parameters, replace)

    # block runs for the parameters
    simulate("capacitance", os.path.join(DECKS, "capacitance.spice"))
    caps = capacitances(folder, vr, high_range)
    swing = 2 * (vr - caps["dvicm_v"]) * full_scale / caps["feedback_ff"]
    simulate("ota", os.path.join(DECKS, "ota.spice"),
             {"@SWING@": f"{swing:.6f}", "@STEP@": f"{2 * swing / (SWING_POINTS - 1):.6f}"})
    amp = amplifier(folder)
    simulate("pedestal", os.path.join(DECKS, "pedestal.spice"))
    vinj = pedestal(folder, vdd, caps["feedback_ff"])

    # The sine records run in the low range alone, where sndr_model is judged.
    if not high_range:
        simulate("noise", os.path.join(ROOT, "benches", "noise.spice"), {"$ROOT": ROOT})
        noise_ff = noise_estimate(folder)

    # transistor channel at full scale, same corner
    simulate("channel", os.path.join(DECKS, "channel.spice"))
    transistor, channel_samples = transistor_gain(folder, vdd, full_scale)

    # model at full scale, without noise
    parameters_model = {
        "RANGE": int(run["range"]), "VR_V": vr, "C2_FF": caps["c2_ff"], "C2X_FF": caps["c2x_ff"],
        "A_DC": amp["a_dc"], "A3_PER_V2": amp["a3_per_v2"], "BETA": caps["beta"], "GBW_HZ": amp["gbw_hz"],
        "PERIOD_NS": 1e9 * run["period"], "NONOVERLAP_NS": NONOVERLAP_NS, "STROBE_LEAD_NS": STROBE_LEAD_NS,
        "DVICM_V": caps["dvicm_v"], "VINJ_V": vinj, "NOISE_V": 0.0,
        "SEED": SEED,
    }
    outputs = run_model(folder, parameters_model, [full_scale, -full_scale], "gain")
    model_gain = sensitivity_mv_ff([full_scale, -full_scale], outputs)

    print(f"model: view model, parameters from block runs at {corner}; "
          f"transistor reference from the channel at {corner}")
    print(f"model: transistor samples {', '.join(f'{value:.5f}' for value in channel_samples)} V")
    print(f"model: swing fit over {SWING_POINTS} levels, residual {1e9 * amp['fit_residual_v']:.3g} nV")
    figures = {
        "gain_err_pct": model.gain_err_pct(model_gain, transistor),
        "model_sens_mv_ff": model_gain,
        "transistor_sens_mv_ff": transistor,
        "range": run["range"],
        "t2_ns": 0.5e9 * run["period"] - NONOVERLAP_NS - STROBE_LEAD_NS,
        "c2_ff": caps["c2_ff"],
        "c2x_ff": caps["c2x_ff"],
        "c2x_node_ff": caps["c2x_node_ff"],
        "c2x_island_ff": caps["c2x_island_ff"],
        "feedback_ff": caps["feedback_ff"],
        "cref_ff": caps["cref_ff"],
        "plate_ff": caps["plate_ff"],
        "island_ff": caps["island_ff"],
        "island_common_ff": caps["island_common_ff"],
        "beta": caps["beta"],
        "dvicm_mv": 1e3 * caps["dvicm_v"],
        "a_dc_db": 20 * math.log10(amp["a_dc"]),
        "a_fs_db": 20 * math.log10(amp["a_fs"]),
        "a_small_db": 20 * math.log10(amp["a_small"]),
        "ota_cubic_per_v2": amp["a3_per_v2"],
        "gbw_mhz": amp["gbw_hz"] / 1e6,
        "vinj_uv": 1e6 * vinj,
    }
    if high_range:
        print("model: the high range is judged on its gain; the sine records run in the low range")
    else:
        figures.update(sine_records(folder, parameters_model, run["period"], full_scale, model_gain, noise_ff))
        figures["noise_ff"] = noise_ff
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TableError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
