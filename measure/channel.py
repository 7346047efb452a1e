"""Sensitivity, supply power and oxide stress of the channel."""

import os

from measure.table import main_guard, read_table, report, run_folder


def sensitivity_mv_ff(capacitances, outputs):
    """Slope between the samples at the lowest and the highest dC, in mV/fF."""
    if len(capacitances) != len(outputs) or len(capacitances) < 2:
        raise ValueError("need at least two samples")
    low = capacitances.index(min(capacitances))
    high = capacitances.index(max(capacitances))
    if capacitances[high] == capacitances[low]:
        raise ValueError("the samples have no span of dC")
    return 1e3 * (outputs[high] - outputs[low]) / (capacitances[high] - capacitances[low])


def power_mw(supplies):
    """Power delivered by sources, in mW, from (volts, average current) pairs.

    ngspice gives a source's current as flowing into its positive terminal,
    so a source that delivers power shows a negative current.
    """
    if not supplies:
        raise ValueError("no supplies")
    return 1e3 * sum(-volts * current for volts, current in supplies)


def oxide_excess_mv(oxides, supplies):
    """Largest gate-oxide voltage less the supply, in mV, from (volts, vdd) rows of every block."""
    if len(oxides) != len(supplies) or not oxides:
        raise ValueError("need one supply for each oxide voltage")
    return 1e3 * max(oxide - supply for oxide, supply in zip(oxides, supplies))


def main():
    folder = run_folder()
    samples = read_table(os.path.join(folder, "channel_samples.txt"), ["dc_ff", "vod_v"])
    supply = read_table(os.path.join(folder, "channel_supply.txt"), ["volts", "current_a"])
    oxide = read_table(os.path.join(folder, "channel_oxide.txt"), ["oxide_v", "vdd_v"])
    print(f"channel: {len(samples['dc_ff'])} samples, {len(supply['volts'])} supplies, "
          f"{len(oxide['oxide_v'])} oxide maxima")
    report({"sens_mv_ff": sensitivity_mv_ff(samples["dc_ff"], samples["vod_v"]),
            "power_mw": power_mw(list(zip(supply["volts"], supply["current_a"]))),
            "oxide_excess_mv": oxide_excess_mv(oxide["oxide_v"], oxide["vdd_v"])})


if __name__ == "__main__":
    main_guard(main)
