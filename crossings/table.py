"""Write doc/crossings.rst from the run folder of `make crossings`."""

import datetime
import os
import re
import sys

CORNERS = [
    ("ss_caplow_cold", "ss, 1.62 V, −40 °C, cap low"),
    ("ss_caplow_hot", "ss, 1.62 V, 105 °C, cap low"),
    ("ff_low_cold", "ff, 1.62 V, −40 °C, cap low"),
    ("ff_low_hot", "ff, 1.62 V, 105 °C, cap low"),
    ("ff_caphigh_cold", "ff, 1.98 V, −40 °C, cap high"),
    ("ff_caphigh_hot", "ff, 1.98 V, 105 °C, cap high"),
]

FIGURES = [
    ("ota_cm", ["gm_0p90_us", "gm_ratio_min"]),
    ("ota_ac", ["idd_ua", "gain_db", "gain_swing_db", "ugf_mhz", "ota_pm_deg", "cs_ff",
                "cmfb_rc_ns", "idd_off_ua"]),
    ("switch_ron", ["ron_max_ohm", "on_ns", "off_ns", "oxide_max_v", "injection_fc"]),
    ("driver", ["rise_ns", "fall_ns", "skew_ns", "settle_ns", "oxide_max_v"]),
    ("phase", ["gap12_ns", "gap21_ns", "p1e_lead_ns", "strobe_lead_ns", "idd_ua"]),
    ("cap_values", ["c2p_ff", "c2n_ff", "crefp_ff", "crefn_ff"]),
    ("stability", ["pm_diff_deg", "pm_cm_deg", "pm_reset_deg"]),
    ("channel", ["sens_mv_ff", "power_mw", "mass_rise_ns", "ref_fall_ns", "edge_skew_ns",
                 "drive_err_uv", "vicm_excursion_mv"]),
]

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def read_figures(folder):
    """Every 'name = number' line of a run's ngspice and measurement logs; the last one wins."""
    figures = {}
    found = False
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        found = True
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not found:
        raise FileNotFoundError(f"{folder}: no run.log")
    return figures


def figure_table(spec):
    """One list-table a bench: a figure a row, a crossing a column."""
    lines = []
    for bench, names in FIGURES:
        runs = {corner: read_figures(os.path.join(spec, bench, corner)) for corner, _ in CORNERS}
        lines += [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Figure")
        lines += [f"     - {corner}" for corner, _ in CORNERS]
        for name in names:
            lines.append(f"   * - {name}")
            for corner, _ in CORNERS:
                value = runs[corner].get(name)
                lines.append(f"     - {value:.4g}" if value is not None else "     - not printed")
        lines.append("")
    return lines


def sim_run(arguments, script, target):
    """The run folder, output and commit of a table script's command line, and the day of the run."""
    if len(arguments) != 3:
        sys.exit(f"usage: {script} RUN_SPEC_FOLDER OUTPUT COMMIT")
    spec, output, commit = arguments
    table_md = os.path.join(spec, "table.md")
    if not os.path.isfile(table_md):
        sys.exit(f"{table_md}: no such file; run make {target} first")
    day = datetime.date.fromtimestamp(os.path.getmtime(table_md)).isoformat()
    print(f"{target}: reading {spec}")
    return spec, output, commit, day


def main():
    spec, output, commit, day = sim_run(sys.argv[1:], "table.py", "crossings")
    table_md = os.path.join(spec, "table.md")
    with open(table_md, encoding="utf-8") as handle:
        verdicts = [line.rstrip("\n") for line in handle if line.startswith("|")]

    lines = [
        "Crossings",
        "=========",
        "",
        ".. This file is written by crossings/table.py from the run folder of make crossings.",
        "",
        f"These figures come from `make crossings` of {day} on commit {commit}, which runs "
        "`signoff sim crossings/crossings.toml` on the block benches and the channel bench "
        "at the crossings of the specification's ranges that no locked corner holds. "
        "Drawn cells are simulated extracted, as in signoff/hosta_charge.toml.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Transistors, supply, temperature, passives",
    ]
    for corner, words in CORNERS:
        lines += [f"   * - {corner}", f"     - {words}"]
    lines += ["", "Rows", "----", "",
              "The table below is signoff's own table of the rows at these crossings. gain_tt and "
              "cap_values are typical-corner rows, so the cap corners put them out of their "
              "limits by design.", "", ".. code-block:: text", ""]
    lines += ["   " + line for line in verdicts]
    lines += ["", "Block figures", "-------------", ""]
    lines += figure_table(spec)
    with open(output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    print(f"crossings: wrote {output}")


if __name__ == "__main__":
    main()
