"""Write the datasheet's table of rows from the values of a sign-off run."""

import csv
import os
import re
import sys
import tomllib

CONFIGURATIONS = ["hosta_charge", "ota", "sc_cmfb", "tg_switch", "cap_array", "excitation_driver",
                  "phase_generator"]
BLOCKS = {"rows": ("<!-- rows: written by doc/rows.py", "<!-- end of rows -->"),
          "modes": ("<!-- modes: written by doc/rows.py", "<!-- end of modes -->")}
MODE_KEYS = ("range", "period", "ibias")
MODE_BENCHES = ("range_change",)

VIEWS = {
    "model": "model, parameters from the extracted blocks",
    "ota_cm": "extracted OTA",
    "switch_ron": "extracted switch",
    "cap_values": "extracted array",
    "phase": "extracted generator and loads",
    "ota": "drawn OTA, rest schematic",
    "sc_cmfb": "drawn CMFB, rest schematic",
    "tg_switch": "two drawn switches",
    "cap_array": "drawn array",
    "excitation_driver": "drawn driver, rest schematic",
    "phase_generator": "drawn generator, rest schematic",
}
CORE = "extracted blocks"


def read_rows(root, configuration):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    rows = []

    def read(path):
        with open(os.path.join(root, path), "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            read(data["include"])
        rows.extend(data.get("spec", []))

    read(os.path.join("signoff", f"{configuration}.toml"))
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} from a values.csv that signoff wrote."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    with open(path, encoding="utf-8", newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    else:
        text = f"at least {row['min']:g} {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text.strip()


def worst(row, figures):
    """The figure nearest a limit, or beyond it, and where it was taken."""
    def margin(item):
        value = item[1]
        room = []
        if "min" in row:
            room.append(value - row["min"])
        if "max" in row:
            room.append(row["max"] - value)
        return min(room)
    return min(figures, key=margin)


def typical(figures):
    picks = [item for item in figures if item[0].split("@")[0].split(" ")[0] == "tt"]
    return picks[0] if picks else None


def view(configuration, row):
    if configuration != "hosta_charge":
        return VIEWS[configuration]
    bench = row["figure"].split(".")[0]
    return VIEWS.get(bench, CORE)


def mode_row(row):
    """A row of the range mode or the rate scaling: it sets one of their parameters or changes the range."""
    return (any(key in row.get("at", {}) for key in MODE_KEYS)
            or row["figure"].split(".")[0] in MODE_BENCHES)


def status(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if met else "missed"


def table(root, runs, label, modes=False):
    """The rows of the specification and the project, or with modes the rows of the modes alone."""
    lines = ["| Configuration | Row | Limit | Typical | Worst | Worst at | View | Status |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for configuration in CONFIGURATIONS:
        values = read_values(os.path.join(runs, configuration, "spec", "values.csv"))
        for row in read_rows(root, configuration):
            if mode_row(row) != modes:
                continue
            figures = values.get(row["name"])
            if not figures:
                raise ValueError(f"{configuration}: row {row['name']} has no value in the run")
            low, value, unit = worst(row, figures)
            middle = typical(figures)
            typical_text = f"{middle[1]:.4g}" if middle else "not run at tt"
            lines.append(f"| {configuration} | {row['name']} | {limit_text(row)} | {typical_text} | "
                         f"{value:.4g} {unit} | {low} | {view(configuration, row)} | {status(row, value)} |")
    lines.append("")
    lines.append(f"Figures from {label}.")
    return lines


def main():
    if len(sys.argv) != 4:
        print("usage: rows.py RUN_FOLDER DATASHEET LABEL", file=sys.stderr)
        sys.exit(2)
    runs, datasheet, label = sys.argv[1:]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    print(f"rows: reading {runs}")
    text = open(datasheet, encoding="utf-8").read()
    for name, (begin, end) in BLOCKS.items():
        lines = table(root, runs, label, modes=name == "modes")
        pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
        if not pattern.search(text):
            raise ValueError(f"{datasheet}: no {name} markers")
        block = f"{begin} from {label} -->\n" + "\n".join(lines) + f"\n{end}"
        text = pattern.sub(lambda _: block, text)
        print(f"rows: wrote {len(lines) - 4} rows into the {name} table of {datasheet}")
    with open(datasheet, "w", encoding="utf-8") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"rows: error: {error}", file=sys.stderr)
        sys.exit(1)
