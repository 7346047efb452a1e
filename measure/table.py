"""Sample tables written by the benches."""

import math
import os
import sys


class TableError(Exception):
    """A bench file that is missing, short or garbled."""


def read_table(path, columns):
    """Return {column: [float, ...]} from a file whose first line names the columns.

    Every named column must be present, every row must have one number per
    column, and no value may be NaN or infinite.
    """
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")
    return {name: table[name] for name in columns}


def run_folder():
    """The folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TableError("SIGNOFF_DIR is not set")
    return folder


def report(figures):
    """Print figures as 'name = value' lines, the form the benches use."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a command-line entry and turn a bad input into exit status 1."""
    try:
        function()
    except (TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
