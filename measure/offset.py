"""Offset at dC = 0, referred to dC."""

from measure import strobe
from measure.table import main_guard, report, run_folder
from measure.wave import value_at

WAVE_FILE = "offset_wave.txt"
ZERO_EDGE = 2
FULL_EDGE = 3


def offset_ff(zero_output, full_output, full_capacitance):
    """Output at dC = 0 over the sensitivity taken from the dC = 0 and full-scale samples."""
    if full_capacitance == 0 or full_output == zero_output:
        raise ValueError("no sensitivity to refer the offset through")
    sensitivity = (full_output - zero_output) / full_capacitance
    return zero_output / sensitivity


def main():
    folder = run_folder()
    wave = strobe.read_run(folder, WAVE_FILE, ["v(sample)", "v(outp)", "v(outn)", "v(vdd)", "v(dcff)"])
    time = wave["time"]
    vod = strobe.differential(wave["v(outp)"], wave["v(outn)"])
    level = strobe.strobe_level(wave["v(vdd)"])

    # sample the last cycle at dC = 0 and the last at full scale
    tzero, vzero = strobe.sample(time, wave["v(sample)"], vod, level, ZERO_EDGE)
    tfull, vfull = strobe.sample(time, wave["v(sample)"], vod, level, FULL_EDGE)
    zero_dc = value_at(time, wave["v(dcff)"], tzero)
    full_dc = value_at(time, wave["v(dcff)"], tfull)
    if zero_dc != 0 or full_dc <= 0:
        raise ValueError(f"expected zero and a positive dC at the samples, not {zero_dc:g} and {full_dc:g} fF")
    print(f"offset: {vzero * 1e3:.4g} mV at zero dC, {vfull * 1e3:.4g} mV at {full_dc:g} fF")
    report({"tzero": tzero, "tfull": tfull, "vzero": vzero, "vfull": vfull,
            "offset_ff": offset_ff(vzero, vfull, full_dc)})


if __name__ == "__main__":
    main_guard(main)
