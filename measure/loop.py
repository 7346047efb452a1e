"""Loop gain and phase margin from a double injection."""

import math
import os

from measure import trace
from measure.table import main_guard, read_table, report, run_folder

COLUMNS = ["frequency", "va_re", "va_im", "vb_re", "vb_im",
           "ifwd_re", "ifwd_im", "iret_re", "iret_im"]


def loop_gain(va, vb, forward_current, return_current):
    """Loop gain at one frequency from a voltage run and a current run.

    The voltage run puts a series source from the return side (a) to the
    amplifier side (b) of the break, so Tv = -va/vb. The current run drives a
    current into the joined node, which splits into forward_current (into b)
    and return_current (into a's network), so Ti = return/forward. The loop
    gain T = (Tv*Ti - 1)/(Tv + Ti + 2) holds for any impedances at the break.
    """
    tv = -va / vb
    ti = return_current / forward_current
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase_deg(gains):
    """Phase of each gain in degrees, unwrapped from the first."""
    return [math.degrees(phase) for phase in trace.unwrapped_phase(gains)]


def phase_margins(freqs, gains):
    """Phase margin, in degrees, at every frequency where |T| falls through 1.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has T near the positive real axis.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise ValueError("need at least two frequencies")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must rise")
    phases = unwrapped_phase_deg(gains)
    margins = []
    for k in range(len(freqs) - 1):
        m0, m1 = abs(gains[k]), abs(gains[k + 1])
        if m0 >= 1 > m1:
            d0, d1 = math.log10(m0), math.log10(m1)
            share = d0 / (d0 - d1)
            frequency = 10 ** (math.log10(freqs[k]) + share * (math.log10(freqs[k + 1]) - math.log10(freqs[k])))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            margins.append((frequency, 180.0 + phase))
    if not margins:
        raise ValueError("the loop gain never falls through 1 in the sweep")
    return margins


LOOPS = {"diff_p2": "pm_diff_deg", "cm_p2": "pm_cm_deg", "diff_p1": "pm_reset_deg"}


def read_loop(path):
    """Frequencies and complex loop gains of the loop in one bench file."""
    table = read_table(path, COLUMNS)
    gains = []
    for k in range(len(table["frequency"])):
        va = complex(table["va_re"][k], table["va_im"][k])
        vb = complex(table["vb_re"][k], table["vb_im"][k])
        forward = complex(table["ifwd_re"][k], table["ifwd_im"][k])
        back = complex(table["iret_re"][k], table["iret_im"][k])
        gains.append(loop_gain(va, vb, forward, back))
    return table["frequency"], gains


def loop_gains(folder):
    """(frequency in Hz, complex loop gain) lists of every loop in a run folder, by loop name."""
    return {loop: read_loop(os.path.join(folder, f"loop_{loop}.txt")) for loop in LOOPS}


def worst_margin(path):
    """Lowest phase margin of the loop in one bench file, with its frequency."""
    return min(phase_margins(*read_loop(path)), key=lambda item: item[1])


def main():
    folder = run_folder()
    figures = {}
    for loop, name in LOOPS.items():
        frequency, margin = worst_margin(os.path.join(folder, f"loop_{loop}.txt"))
        print(f"loop {loop}: crossover {frequency / 1e6:.4g} MHz")
        figures[name] = margin
        figures[name.replace("pm_", "ugf_").replace("_deg", "_mhz")] = frequency / 1e6
    report(figures)


if __name__ == "__main__":
    main_guard(main)
