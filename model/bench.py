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
AC_FREQUENCY_HZ = 1e6
CLOCK_HZ = 500e3
GAP_NS = 30.0
STROBE_LEAD_NS = 6.0
SINE_FF = 180.0
SINE_HZ = 1e3
AVERAGE = 16
RECORD = 4096
SEED = 1


class BenchError(Exception):
    """A simulation that failed or left no result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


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


def run_deck(name, source, folder, header, netlist, cells, replace=None):
    """Write a deck with the corner's header and netlist, run ngspice on it, return its log."""
    body = expand(source, cells)
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    title, rest = body.split("\n", 1)
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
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


def capacitances(folder, vr):
    """C2, Cref, the plate, beta and the input common-mode step from the capacitance run."""
    def driven(file_name, vector, drive=1.0):
        frequency, current = ac_current(folder, file_name, vector)
        return model.capacitance_ff(current, drive, frequency, driven=True)

    def coupled(file_name, vector, drive=1.0):
        frequency, current = ac_current(folder, file_name, vector)
        return model.capacitance_ff(current, drive, frequency, driven=False)

    # C2 plates in antiphase: C2 less the coupling of the far plate
    feedback = (coupled("cap_feedback.txt", "i(vvgp)") + coupled("cap_feedback.txt", "i(vvgn)", -1.0)) / 2
    reference = (coupled("cap_reference.txt", "i(vvgp)") + coupled("cap_reference.txt", "i(vvgn)")) / 2
    plate = (coupled("cap_plate.txt", "i(vsensor_p)") + coupled("cap_plate.txt", "i(vsensor_n)")) / 2
    parts = ["i(vvgp)", "i(vota_inp)", "i(vsw_b)", "i(vsensor_p)"]
    common = sum(driven("cap_common.txt", part) for part in parts)
    island = sum(driven("cap_differential.txt", part) for part in parts)
    return {
        "c2_ff": feedback,
        "cref_ff": reference,
        "plate_ff": plate,
        "island_common_ff": common,
        "island_ff": island,
        "beta": model.feedback_factor(feedback, island),
        "dvicm_v": model.input_step_v(plate, reference, common, vr),
    }


def amplifier(folder):
    """Swing gain and unity-gain frequency from the OTA run."""
    swing = wave.read_wrdata(os.path.join(folder, "ota_swing.txt"), ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    vod = [p - n for p, n in zip(swing["v(outp)"], swing["v(outn)"])]
    vid = [p - n for p, n in zip(swing["v(inp)"], swing["v(inn)"])]
    ac = wave.read_wrdata(os.path.join(folder, "ota_gain.txt"), ["frequency", "v(outp)", "v(outn)"])
    gain = [p - n for p, n in zip(ac["v(outp)"], ac["v(outn)"])]
    return {
        "a_dc": model.swing_gain(vod, vid),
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
    """Input-referred noise per sample, fF of dC, from the noise run."""
    run = noise.read_run(folder)
    total, _, _ = noise.noise_ff(run["reset_vrms"], run["island"], run["feedback"],
                                 run["transfer_vrms"], run["sensitivity"])
    return total


def transistor_gain(folder, vdd):
    """Sensitivity of the transistor channel from the fourth and eighth samples."""
    data = wave.read_wrdata(os.path.join(folder, "channel_wave.txt"),
                            ["time", "v(outp)", "v(outn)", "v(sample)"])
    vod = [p - n for p, n in zip(data["v(outp)"], data["v(outn)"])]
    samples = model.strobe_samples(data["time"], vod, data["v(sample)"], vdd / 2)
    if len(samples) < 8:
        raise BenchError(f"the channel gave {len(samples)} samples, expected 8")
    return sensitivity_mv_ff([FULL_SCALE_FF, -FULL_SCALE_FF], [samples[3], samples[7]]), samples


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


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vr = float(environment("SIGNOFF_VR"))
    cells = listed_cells(netlist)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    print(f"model: corner {corner}; cells from the sign-off netlist: {', '.join(sorted(cells))}")

    # block runs for the parameters
    run_deck("capacitance", os.path.join(DECKS, "capacitance.spice"), folder, header, netlist, cells)
    caps = capacitances(folder, vr)
    swing = 2 * (vr - caps["dvicm_v"]) * FULL_SCALE_FF / caps["c2_ff"]
    run_deck("ota", os.path.join(DECKS, "ota.spice"), folder, header, netlist, cells,
             {"@SWING@": f"{swing:.4f}"})
    amp = amplifier(folder)
    run_deck("pedestal", os.path.join(DECKS, "pedestal.spice"), folder, header, netlist, cells)
    vinj = pedestal(folder, vdd, caps["c2_ff"])
    run_deck("noise", os.path.join(ROOT, "benches", "noise.spice"), folder, header, netlist, cells,
             {"$ROOT": ROOT})
    noise_ff = noise_estimate(folder)

    # transistor channel at full scale, same corner
    run_deck("channel", os.path.join(DECKS, "channel.spice"), folder, header, netlist, cells)
    transistor, channel_samples = transistor_gain(folder, vdd)

    # model at full scale, without noise
    half_period_ns = 0.5e9 / CLOCK_HZ
    parameters = {
        "VR_V": vr, "C2_FF": caps["c2_ff"], "A_DC": amp["a_dc"], "BETA": caps["beta"],
        "GBW_HZ": amp["gbw_hz"], "T2_NS": half_period_ns - GAP_NS - STROBE_LEAD_NS,
        "DVICM_V": caps["dvicm_v"], "VINJ_V": vinj, "NOISE_V": 0.0, "SEED": SEED,
    }
    outputs = run_model(folder, parameters, [FULL_SCALE_FF, -FULL_SCALE_FF], "gain")
    model_gain = sensitivity_mv_ff([FULL_SCALE_FF, -FULL_SCALE_FF], outputs)

    # model on a coherent sine, with noise, averaged
    rate = CLOCK_HZ / AVERAGE
    cycles = model.coherent_cycles(SINE_HZ, rate, RECORD)
    tone = cycles * rate / RECORD
    stimulus = [SINE_FF * math.sin(2 * math.pi * tone * k / CLOCK_HZ) for k in range(RECORD * AVERAGE)]
    parameters["NOISE_V"] = model.noise_output_v(noise_ff, model_gain * 1e-3)
    averaged = model.block_average(run_model(folder, parameters, stimulus, "sine"), AVERAGE)
    sndr = model.sndr_db(averaged, cycles)
    with open(os.path.join(folder, "model_sine.txt"), "w", encoding="utf-8") as handle:
        handle.write("vod_v\n" + "".join(f"{value:.12e}\n" for value in averaged))
    with open(os.path.join(folder, "model_record.txt"), "w", encoding="utf-8") as handle:
        handle.write("rate_hz full_scale_v tone_hz cycles\n")
        handle.write(f"{rate:.9e} {model_gain * 1e-3 * FULL_SCALE_FF:.9e} {tone:.9e} {cycles}\n")

    print(f"model: view model, parameters from block runs at {corner}; "
          f"transistor reference from the channel at {corner}")
    print(f"model: transistor samples {', '.join(f'{value:.5f}' for value in channel_samples)} V")
    print(f"model: sine of {SINE_FF:g} fF at {tone:.2f} Hz, {cycles} cycles in {RECORD} averages of {AVERAGE}")
    figures = {
        "gain_err_pct": model.gain_err_pct(model_gain, transistor),
        "sndr_db": sndr,
        "model_sens_mv_ff": model_gain,
        "transistor_sens_mv_ff": transistor,
        "c2_ff": caps["c2_ff"],
        "cref_ff": caps["cref_ff"],
        "plate_ff": caps["plate_ff"],
        "island_ff": caps["island_ff"],
        "island_common_ff": caps["island_common_ff"],
        "beta": caps["beta"],
        "dvicm_mv": 1e3 * caps["dvicm_v"],
        "a_dc_db": 20 * math.log10(amp["a_dc"]),
        "a_small_db": 20 * math.log10(amp["a_small"]),
        "gbw_mhz": amp["gbw_hz"] / 1e6,
        "vinj_uv": 1e6 * vinj,
        "noise_ff": noise_ff,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TableError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
