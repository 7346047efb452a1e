"""OTA open-loop gain, bandwidth, supply current, loop margins and CMFB switches."""

import math
import os

from measure import trace, wave
from measure.table import main_guard, report, run_folder

SWITCH_STEP_V = 1e-3
GAIN_AT_HZ = 1.0
LOOP_GAIN_AT_HZ = 1e3

# figure suffix, return and amplifier nodes of the voltage run, and probe
# currents of the current run (two of each for a differential break)
LOOPS = [
    ("diff", ("v(vg_tp)", "v(vg_tn)"), ("v(gate_tp)", "v(gate_tn)"), ("i(vprobe_tp)", "i(vprobe_tn)")),
    ("reset", ("v(vg_rp)", "v(vg_rn)"), ("v(gate_rp)", "v(gate_rn)"), ("i(vprobe_rp)", "i(vprobe_rn)")),
    ("cm", ("v(cmfb_t)",), ("v(cmfb_gate_t)",), ("i(vprobe_cm)",)),
    ("cm_reset", ("v(cmfb_r)",), ("v(cmfb_gate_r)",), ("i(vprobe_rcm)",)),
]


def cs_ff(frequency, current):
    """CMFB sampling capacitor, in fF, from the current of its two copies in parallel."""
    return 1e15 * trace.capacitance(frequency, current) / 2


def unity_crossing(freqs, gains):
    """First frequency where |gain| passes 1, and the phase there in degrees.

    Both are interpolated linearly in frequency, and the phase is kept
    continuous from the lowest frequency.
    """
    if len(freqs) != len(gains):
        raise ValueError("need one gain for each frequency")
    levels = [trace.db(gain) for gain in gains]
    crossing = trace.first_crossing(freqs, levels, 0.0)
    phases = [math.degrees(phase) for phase in trace.unwrapped_phase(gains)]
    return crossing, wave.value_at(freqs, phases, crossing)


def gain_db_at(freqs, gains, frequency):
    """Gain in dB at a frequency, interpolated linearly."""
    return wave.value_at(freqs, [trace.db(gain) for gain in gains], frequency)


def loop_gain(return_voltage, amplifier_voltage, injected_share):
    """Loop gain at one frequency from the voltage run and the current run.

    The voltage run gives Tv = -return/amplifier. The current run injects 1 A
    at the break, and injected_share is the part that enters the amplifier
    side, so Ti = -(share - 1)/share.
    """
    tv = -return_voltage / amplifier_voltage
    ti = -(injected_share - 1) / injected_share
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gains(voltage, current, loop):
    """Loop gain over the sweep for one loop of LOOPS."""
    _, back, forward, probes = loop
    gains = []
    for k in range(len(voltage["frequency"])):
        if len(back) == 2:
            va = voltage[back[0]][k] - voltage[back[1]][k]
            vb = voltage[forward[0]][k] - voltage[forward[1]][k]
            share = -0.5 * (current[probes[0]][k] - current[probes[1]][k])
        else:
            va = voltage[back[0]][k]
            vb = voltage[forward[0]][k]
            share = -current[probes[0]][k]
        gains.append(loop_gain(va, vb, share))
    return gains


def swing_gain_db(gain_positive, gain_negative):
    """Lower of the open-loop gains at the two output swings, in dB."""
    return min(trace.db(gain_positive), trace.db(gain_negative))


def switch_ron_kohm(currents_out, currents_cmfb):
    """Largest resistance of the two CMFB switch paths over the sweep, in kohm."""
    if not currents_out or not currents_cmfb:
        raise ValueError("no switch currents")
    if 0 in currents_out or 0 in currents_cmfb:
        raise ValueError("a switch path carries no current")
    return max(abs(SWITCH_STEP_V / current) for current in currents_out + currents_cmfb) / 1e3


def _single(path, names):
    data = wave.read_wrdata(path, names)
    if len(data[names[-1]]) != 1:
        raise ValueError(f"{path}: expected one point, found {len(data[names[-1]])}")
    return {name: values[0] for name, values in data.items()}


def main():
    folder = run_folder()
    figures = {}

    # CMFB sampling capacitor
    point = _single(os.path.join(folder, "ota_ac_cs.txt"), ["frequency", "i(vcs_vbcm)"])
    figures["cs_ff"] = cs_ff(point["frequency"], point["i(vcs_vbcm)"])
    print(f"ota_ac: Cs at {point['frequency'] / 1e6:g} MHz")

    # open loop at vod = 0
    figures["idd_ua"] = 1e6 * _single(os.path.join(folder, "ota_ac_supply.txt"), ["i(vsense_a)"])["i(vsense_a)"]
    open_loop = wave.read_wrdata(os.path.join(folder, "ota_ac_open.txt"), ["frequency", "v(outp_a)", "v(outn_a)"])
    freqs = open_loop["frequency"]
    gains = [p - n for p, n in zip(open_loop["v(outp_a)"], open_loop["v(outn_a)"])]
    print(f"ota_ac: open loop, {len(freqs)} frequencies")
    figures["gain_db"] = gain_db_at(freqs, gains, GAIN_AT_HZ)
    ugf, phase = unity_crossing(freqs, gains)
    figures["ugf_hz"] = ugf
    figures["phase_ugf_deg"] = phase
    figures["ugf_mhz"] = ugf / 1e6
    figures["ota_pm_deg"] = 180 + phase

    # open loop at both output swings
    swings = []
    for name in ("ota_ac_swing_pos.txt", "ota_ac_swing_neg.txt"):
        point = _single(os.path.join(folder, name), ["frequency", "v(outp_a)", "v(outn_a)"])
        swings.append(point["v(outp_a)"] - point["v(outn_a)"])
    figures["gain_swing_db"] = swing_gain_db(*swings)

    # loops, both injections
    voltage_names = ["frequency"] + [node for loop in LOOPS for node in loop[1] + loop[2]]
    current_names = ["frequency"] + [probe for loop in LOOPS for probe in loop[3]]
    voltage = wave.read_wrdata(os.path.join(folder, "ota_ac_voltage.txt"), voltage_names)
    current = wave.read_wrdata(os.path.join(folder, "ota_ac_current.txt"), current_names)
    if voltage["frequency"] != current["frequency"]:
        raise ValueError("the voltage and current runs have different frequencies")
    print(f"ota_ac: loops, {len(voltage['frequency'])} frequencies")
    margins = {}
    for loop in LOOPS:
        name = loop[0]
        gains = loop_gains(voltage, current, loop)
        if name == "diff":
            figures["loop_gain_db"] = gain_db_at(voltage["frequency"], gains, LOOP_GAIN_AT_HZ)
        crossover, phase = unity_crossing(voltage["frequency"], gains)
        figures[f"xover_{name}_hz"] = crossover
        figures[f"phase_{name}_deg"] = phase
        margins[f"pm_{name}_deg"] = 180 + phase
    for name in ("pm_diff_deg", "pm_cm_deg", "pm_reset_deg", "pm_cm_reset_deg"):
        figures[name] = margins[name]

    # CMFB switch resistance and time constant
    switch = wave.read_wrdata(os.path.join(folder, "ota_ac_switch.txt"), ["v-sweep", "i(vsw_out)", "i(vsw_cmfb)"])
    print(f"ota_ac: CMFB switches, {len(switch['v-sweep'])} levels")
    figures["cmfb_ron_kohm"] = switch_ron_kohm(switch["i(vsw_out)"], switch["i(vsw_cmfb)"])
    figures["cmfb_rc_ns"] = figures["cmfb_ron_kohm"] * figures["cs_ff"] * 1e-3

    # supply current with en low
    off = _single(os.path.join(folder, "ota_ac_supply_off.txt"), ["i(vsense_a)"])
    figures["idd_off_ua"] = 1e6 * off["i(vsense_a)"]
    report(figures)


if __name__ == "__main__":
    main_guard(main)
