"""Input-referred noise per sample, estimated from .noise runs."""

import math
import os
import sys

from measure.table import TableError, main_guard, report, run_folder
from measure.trace import capacitance
from measure.wave import read_wrdata

BOLTZMANN = 1.380649e-23

# Island parts that the bench holds itself
PLATE = 1e-12
STATOR = 1e-12
WIRE = 20e-15
WIRE_C2X = 5e-15

P_SIDE_FILE = "noise_island_p.txt"
N_SIDE_FILE = "noise_island_n.txt"
X_FILE = "noise_island_x.txt"
TRAN_FILE = "noise_tran.txt"
RESET_FILE = "noise_reset.txt"
TRANSFER_FILE = "noise_transfer.txt"
SHARES_FILE = "noise_shares.raw"
P_SIDE = ["i(vcap_c2p)", "i(vcap_c2xp)", "i(vcap_ref)", "i(vcap_vgp)", "i(vcap_vgn)", "i(vota_inp)",
          "i(vsw_b)"]
N_SIDE = ["i(vcap_c2n)", "i(vcap_c2xn)", "i(vcap_ref)"]
X_SIDE = ["i(vcap_c2xp)"]
SHARES = ["share_c2", "share_c2x", "share_plate", "share_ref"]

# The OTA probe drives each input with half the differential step.
OTA_DRIVE = 0.5

# Least outer-plate capacitance taken as zero, in F
OUTER_TOLERANCE = 1e-17


def island(p_side, n_side, x_side, frequency):
    """Feedback, extension, reference and island capacitances, in F, from the probe runs.

    p_side and n_side map each probe source's current to its complex value,
    with the P and the N virtual ground driven in turn. The virtual grounds
    move in antiphase, so the coupling between them counts twice: once in the
    driven node's own current and once in the held node's. x_side holds the
    current of the C2X outer plate driven alone. In the low range that plate
    floats on its array parasitic, the open hold_x and transfer_x switches and
    its wire. The island here holds the whole of C2X; range_island gives the
    island of each range.
    """
    amplifier = capacitance(frequency, p_side["i(vota_inp)"], OTA_DRIVE)
    switch = capacitance(frequency, p_side["i(vsw_b)"])
    extension_p = capacitance(frequency, p_side["i(vcap_c2xp)"])
    parts = [capacitance(frequency, p_side["i(vcap_vgp)"]),
             capacitance(frequency, p_side["i(vcap_vgn)"]),
             amplifier, switch, PLATE, STATOR, WIRE]
    # A schematic array has no bottom-plate parasitic, so its outer plate may read zero.
    outer = capacitance(frequency, x_side["i(vcap_c2xp)"]) - extension_p
    if outer < -OUTER_TOLERANCE:
        raise ValueError(f"the C2X outer plate reads {outer * 1e15:.3g} fF of its own")
    outer = max(outer, 0.0)
    return {
        "feedback": 0.5 * (capacitance(frequency, p_side["i(vcap_c2p)"])
                           + capacitance(frequency, n_side["i(vcap_c2n)"])),
        "extension": 0.5 * (extension_p + capacitance(frequency, n_side["i(vcap_c2xn)"])),
        "reference": 0.5 * (capacitance(frequency, p_side["i(vcap_ref)"])
                            + capacitance(frequency, n_side["i(vcap_ref)"])),
        "island": sum(parts),
        "amplifier": amplifier,
        "switch": switch,
        "floating": outer + 2 * switch + WIRE_C2X,
    }


def range_island(capacitances, high):
    """The island capacitances of one range, in F.

    In the high range hold_x holds the C2X outer plate at vcm in the reset
    phase, so the island holds the whole of C2X and the plate is driven. In
    the low range hold_x closes only for a short pulse at the start of p1 and
    transfer_x never closes, so the plate floats with a fixed charge from the
    release of hold_x, before p1e falls, to the sample. The island then sees
    C2X only in series with the plate's own capacitance, and no charge passes
    through it, so it has no share.
    """
    extension, plate = capacitances["extension"], capacitances["floating"]
    if high:
        return {**capacitances, "island_extension": extension, "driven_extension": extension}
    if extension <= 0 or plate <= 0:
        raise ValueError("C2X and its outer plate must be positive in the low range")
    series = extension * plate / (extension + plate)
    return {**capacitances, "island": capacitances["island"] - extension + series,
            "island_extension": series, "driven_extension": 0.0}


def shares(capacitances):
    """Weights of the driven plates in the island charge of one range, each its share of the island."""
    total = capacitances["island"]
    if total <= 0:
        raise ValueError("the island has no capacitance")
    return {"share_c2": capacitances["feedback"] / total,
            "share_c2x": capacitances["driven_extension"] / total,
            "share_plate": PLATE / total,
            "share_ref": capacitances["reference"] / total}


def write_raw(path, values):
    """Write one point of named real values as an ngspice ASCII raw file."""
    names = list(values)
    lines = ["Title: island shares", "Date: none", "Plotname: island shares", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tnotype" for k, name in enumerate(names)]
    lines.append("Values:")
    lines += [f"{'0' if k == 0 else ''}\t{values[name]!r}" for k, name in enumerate(names)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def read_raw(path, names):
    """Values of one point from an ASCII raw file of write_raw's form."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    try:
        start = lines.index("Variables:")
        stop = lines.index("Values:")
        variables = [line.split()[1] for line in lines[start + 1:stop]]
        values = [float(line.split()[-1]) for line in lines[stop + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise TableError(f"{path}: not a raw file of one point") from None
    if len(values) != len(variables):
        raise TableError(f"{path}: {len(values)} values for {len(variables)} variables")
    table = dict(zip(variables, values))
    missing = [name for name in names if name not in table]
    if missing:
        raise TableError(f"{path}: no variable {', '.join(missing)}")
    return {name: table[name] for name in names}


def read_point(path, names):
    """The single point of an .ac or integrated-noise wrdata file."""
    table = read_wrdata(path, names)
    lengths = {len(values) for values in table.values()}
    if lengths != {1}:
        raise TableError(f"{path}: expected one point, found {sorted(lengths)}")
    return {name: values[0] for name, values in table.items()}


def read_island(folder):
    """The island capacitances of the run's range, and whether the range is high."""
    p_side = read_point(os.path.join(folder, P_SIDE_FILE), ["frequency"] + P_SIDE)
    n_side = read_point(os.path.join(folder, N_SIDE_FILE), ["frequency"] + N_SIDE)
    x_side = read_point(os.path.join(folder, X_FILE), ["frequency"] + X_SIDE)
    if not p_side["frequency"] == n_side["frequency"] == x_side["frequency"]:
        raise ValueError("the probe runs are at different frequencies")
    tran = read_wrdata(os.path.join(folder, TRAN_FILE), ["v(vdd)", "v(range2)"])
    high = tran["v(range2)"][-1] > tran["v(vdd)"][-1] / 2
    return range_island(island(p_side, n_side, x_side, p_side["frequency"]), high), high


def noise_ff(reset_vrms, total_capacitance, feedback_capacitance, transfer_vrms, sensitivity):
    """rms noise of one sample, in fF of dC, and its two parts.

    reset_vrms is the differential noise of the island charge divided by the
    island's total capacitance, as the opening reset switches freeze it. That
    charge reaches the output as total_capacitance * reset_vrms / C2.
    transfer_vrms is the differential output noise at the sampling instant.
    Both are referred to dC through the sensitivity in V/F and add in power.
    """
    if sensitivity <= 0 or total_capacitance <= 0 or feedback_capacitance <= 0:
        raise ValueError("sensitivity and capacitances must be positive")
    if reset_vrms < 0 or transfer_vrms < 0:
        raise ValueError("an rms value is negative")
    reset = total_capacitance * reset_vrms / feedback_capacitance / sensitivity
    transfer = transfer_vrms / sensitivity
    return 1e15 * math.hypot(reset, transfer), 1e15 * reset, 1e15 * transfer


def ktc_floor_ff(total_capacitance, feedback_capacitance, sensitivity, celsius):
    """The reset part's floor, in fF of dC: kT/C of the island on each side.

    The two islands freeze independent charges of sqrt(kT*C) each, so the
    differential charge is sqrt(2kT*C), and it reaches the output over C2.
    """
    if sensitivity <= 0 or total_capacitance <= 0 or feedback_capacitance <= 0:
        raise ValueError("sensitivity and capacitances must be positive")
    kelvin = celsius + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {celsius} C is below absolute zero")
    charge = math.sqrt(2 * BOLTZMANN * kelvin * total_capacitance)
    return 1e15 * charge / feedback_capacitance / sensitivity


def run_temperature():
    """The temperature of the current run, in degrees Celsius."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP '{text}' is not a number") from None
    if not math.isfinite(celsius):
        raise ValueError(f"SIGNOFF_TEMP is {text}")
    return celsius


def sensitivity_v_per_f(reference_voltage, feedback_capacitance):
    """Differential output per farad of dC: each side moves dC * vr / C2."""
    if feedback_capacitance <= 0:
        raise ValueError("the feedback capacitance must be positive")
    return 2 * reference_voltage / feedback_capacitance


def read_run(folder):
    """Island capacitances, range, sensitivity and the noise of a run.

    In the high range C2X joins C2 in the transfer phase.
    """
    capacitances, high = read_island(folder)

    # check that the island step wrote the shares of these probes
    applied = read_raw(os.path.join(folder, SHARES_FILE), SHARES)
    for name, value in shares(capacitances).items():
        if not math.isclose(applied[name], value, rel_tol=1e-9):
            raise ValueError(f"{SHARES_FILE} holds {name} {applied[name]!r}, the probes give {value!r}")

    tran = read_wrdata(os.path.join(folder, TRAN_FILE), ["v(vr2)"])
    feedback = capacitances["feedback"] + (capacitances["extension"] if high else 0.0)
    reset = read_point(os.path.join(folder, RESET_FILE), ["onoise_total"])["onoise_total"]
    transfer = read_point(os.path.join(folder, TRANSFER_FILE), ["onoise_total"])["onoise_total"]
    return {**capacitances, "range": int(high), "feedback_total": feedback,
            "sensitivity": sensitivity_v_per_f(tran["v(vr2)"][-1], feedback),
            "reset_vrms": reset, "transfer_vrms": transfer}


def terms(run):
    """The noise terms of a run in fF rms of dC, by name, and their total."""
    total, reset, transfer = noise_ff(run["reset_vrms"], run["island"], run["feedback_total"],
                                      run["transfer_vrms"], run["sensitivity"])
    return {"reset": reset, "transfer": transfer, "total": total}


def breakdown(folder):
    """The noise terms of a run folder in fF rms of dC, by name; they add in power."""
    parts = terms(read_run(folder))
    return {name: parts[name] for name in ("reset", "transfer")}


def island_main():
    """Write the shares of the reset run from the probe files in the folder given."""
    if len(sys.argv) != 3:
        raise ValueError("usage: python3 -m measure.noise island FOLDER")
    folder = sys.argv[2]
    capacitances, high = read_island(folder)
    weights = shares(capacitances)
    write_raw(os.path.join(folder, SHARES_FILE), weights)
    print(f"noise: range {'high' if high else 'low'}, island {capacitances['island'] * 1e15:.6g} fF, "
          f"C2 {capacitances['feedback'] * 1e15:.6g} fF, C2 share {weights['share_c2']:.6g}, "
          f"C2X share {weights['share_c2x']:.6g}, written to {SHARES_FILE}")


def main():
    folder = run_folder()
    celsius = run_temperature()
    run = read_run(folder)
    print(f"noise: range {'high' if run['range'] else 'low'}, reset {run['reset_vrms']:.6g} V rms, "
          f"transfer {run['transfer_vrms']:.6g} V rms, sensitivity {run['sensitivity']:.6g} V/F")
    report({"c2_ff": 1e15 * run["feedback"], "c2x_ff": 1e15 * run["extension"],
            "cref_ff": 1e15 * run["reference"], "island_amplifier_ff": 1e15 * run["amplifier"],
            "island_switch_ff": 1e15 * run["switch"], "island_ff": 1e15 * run["island"],
            "island_c2x_ff": 1e15 * run["island_extension"], "c2x_plate_ff": 1e15 * run["floating"]})

    # refer every part to dC and compare the reset part with its kT/C floor
    parts = terms(run)
    floor = ktc_floor_ff(run["island"], run["feedback_total"], run["sensitivity"], celsius)
    print(f"noise: reset part {parts['reset']:.4g} fF, transfer part {parts['transfer']:.4g} fF, "
          f"reset floor {floor:.4g} fF")

    # The C2X plates add no term of their own. In the high range the charge that hold_x leaves
    # goes out with the transfer. In the low range hold_x opens before p1e, so the plate's charge,
    # its kT/C and injection included, is the same when the islands freeze and at the sample.
    report({"noise_ff": parts["total"], "noise_reset_ff": parts["reset"],
            "noise_transfer_ff": parts["transfer"], "noise_floating_ff": 0.0,
            "noise_reset_floor_ff": floor, "noise_reset_ratio": parts["reset"] / floor})


if __name__ == "__main__":
    main_guard(island_main if sys.argv[1:2] == ["island"] else main)
