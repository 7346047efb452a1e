"""Offset by mismatch group."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLES = 30
SAMPLE_FOLDER = re.compile(r"^tt_temp_(-?[0-9.]+)_sample_([0-9]+)$")
FIGURE = re.compile(r"^offset_ff\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)
VALUE = re.compile(r"^(@\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)

# Mismatch groups of the low range
# A selector is an instance path, whose whole subtree is in the group, or
# PATH:NET,NET for the kit devices placed directly in PATH that touch a net.
# A group without selectors holds every device that no other group holds.
GROUPS = [
    ("hold_x", "hold_xp and hold_xn, vcm to the C2X outer plates on p1x",
     ["xbench.xdut.xhold_xp", "xbench.xdut.xhold_xn"]),
    ("c2x", "the twelve C2X units", ["xbench.xdut.xcaps:c2xp,c2xn"]),
    ("reset", "reset_p and reset_n", ["xbench.xdut.xreset_p", "xbench.xdut.xreset_n"]),
    ("cref", "the sixteen Cref units", ["xbench.xdut.xcaps:ref"]),
    ("ota", "the OTA", ["xbench.xdut.xota"]),
    ("rest", "every other device: hold, transfer and transfer_x switches, C2 units, dummy units, "
     "CMFB, phase generator, drivers and the bench loads", []),
]

# Kit devices and the instance value that carries each one's mismatch draw
KIT = {
    "sky130_fd_pr__nfet_01v8": ("m", "msky130_fd_pr__nfet_01v8", "delvto"),
    "sky130_fd_pr__pfet_01v8": ("m", "msky130_fd_pr__pfet_01v8", "delvto"),
    "sky130_fd_pr__cap_mim_m3_1": ("c", "c1", "capacitance"),
}

# Largest difference of a draw taken as equal, relative
DRAW_TOLERANCE = 1e-9


class NetlistError(Exception):
    """A run deck that cannot be read or rewritten."""


# Netlist

def logical_lines(text):
    """The lines of a deck with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def instance_parts(line):
    """Name, nodes, model and parameter text of an x line."""
    tokens = line.split()
    if "=" in tokens:
        raise NetlistError(f"spaced parameter in '{line}'")
    named = [k for k, token in enumerate(tokens) if "=" in token]
    end = named[0] if named else len(tokens)
    if end < 3:
        raise NetlistError(f"no nodes or model in '{line}'")
    return tokens[0], tokens[1:end - 1], tokens[end - 1], " ".join(tokens[end:])


class Netlist:
    """The subcircuits and top level of one run deck and its cells file."""

    def __init__(self, deck_text, cells_text):
        self.deck = logical_lines(deck_text)
        self.cells = logical_lines(cells_text)
        self.subcircuits = {}
        self.top = []
        for source, lines in (("deck", self.deck), ("cells", self.cells)):
            self._index(source, lines)
        if not self.top:
            raise NetlistError("the deck has no top-level instance")

    def _index(self, source, lines):
        current = None
        in_control = False
        for number, line in enumerate(lines):
            word = line.split()[0].lower() if line.split() else ""
            if word == ".control":
                in_control = True
            elif word == ".endc":
                in_control = False
            elif in_control or not word or word.startswith("*"):
                continue
            elif word == ".subckt":
                fields = line.split()
                if len(fields) < 2 or current is not None:
                    raise NetlistError(f"{source}: stray .subckt '{line}'")
                current = fields[1].lower()
                self.subcircuits[current] = {"source": source, "header": number, "body": []}
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"{source}: .ends without .subckt")
                self.subcircuits[current]["end"] = number
                current = None
            elif word.startswith("x"):
                (self.subcircuits[current]["body"] if current else self.top).append((source, number))
        if current is not None:
            raise NetlistError(f"{source}: .subckt {current} has no .ends")

    def line(self, place):
        source, number = place
        return (self.deck if source == "deck" else self.cells)[number]

    def leaves(self, places, prefix):
        """Every kit device below the instances at places: path, local nodes, parent path, model."""
        found = []
        for place in places:
            name, nodes, model, _ = instance_parts(self.line(place))
            path = prefix + name.lower()
            model = model.lower()
            if model in KIT:
                found.append((path, [node.lower() for node in nodes], prefix[:-1], model))
            elif model in self.subcircuits:
                found += self.leaves(self.subcircuits[model]["body"], path + ".")
            elif model.startswith("sky130_fd_pr__"):
                raise NetlistError(f"kit device {model} carries a draw this script does not read")
            else:
                raise NetlistError(f"no subcircuit {model} for {path}")
        return found


def member(selectors, path, nodes, parent):
    """Whether a kit device belongs to a group given by its selectors."""
    for selector in selectors:
        where, _, nets = selector.partition(":")
        if not nets and (path == where or path.startswith(where + ".")):
            return True
        if nets and parent == where and set(nets.split(",")) & set(nodes):
            return True
    return False


def group_members(group, leaf):
    """Whether a leaf (path, nodes, parent, model) is in the named group."""
    selectors = dict((name, chosen) for name, _, chosen in GROUPS)
    if group not in selectors:
        raise NetlistError(f"no group {group}")
    path, nodes, parent, _ = leaf
    if selectors[group]:
        return member(selectors[group], path, nodes, parent)
    return not any(member(chosen, path, nodes, parent) for chosen in selectors.values() if chosen)


class Rewrite:
    """A copy of a netlist whose kit devices outside one group see mismatch_factor = 0."""

    def __init__(self, netlist, group):
        self.netlist = netlist
        self.group = group
        self.wrappers = {}
        self.copies = []
        self.paths = {}
        self.replaced = self._rewrite(netlist.top, "")

    def _rewrite(self, places, prefix):
        """Replacement lines for the instances at places, by place."""
        replaced = {}
        for place in places:
            name, nodes, model, parameters = instance_parts(self.netlist.line(place))
            path = prefix + name.lower()
            leaves = self.netlist.leaves([place], prefix)
            inside = [group_members(self.group, leaf) for leaf in leaves]
            if all(inside):
                self.paths.update((leaf[0], leaf[0]) for leaf in leaves)
                continue
            if any(inside):
                replaced[place] = " ".join([name] + nodes + [self._copy(model.lower(), path)]
                                           + ([parameters] if parameters else []))
            else:
                # The wrapper holds the instance's parameters itself.
                replaced[place] = " ".join([name] + nodes + [self._wrapper(model, len(nodes), parameters)])
                self.paths.update((leaf[0], path + ".xquiet" + leaf[0][len(path):]) for leaf in leaves)
        return replaced

    def _wrapper(self, model, count, parameters):
        key = (model.lower(), count, parameters)
        if key not in self.wrappers:
            ports = " ".join(f"p{k}" for k in range(count))
            name = f"quiet_{len(self.wrappers)}"
            self.wrappers[key] = name
            self.copies += [f".subckt {name} {ports}", ".param mismatch_factor=0",
                            f"xquiet {ports} {model} {parameters}".rstrip(), f".ends {name}"]
        return self.wrappers[key]

    def _copy(self, model, path):
        """A copy of a subcircuit for one instance path, rewritten inside; its name."""
        definition = self.netlist.subcircuits[model]
        source = definition["source"]
        name = f"{model}__{path.replace('.', '_')}"
        replaced = self._rewrite(definition["body"], path + ".")
        header = self.netlist.line((source, definition["header"])).split()
        lines = [" ".join([header[0], name] + header[2:])]
        for number in range(definition["header"] + 1, definition["end"]):
            lines.append(replaced.get((source, number), self.netlist.line((source, number))))
        self.copies += lines + [f".ends {name}"]
        return name

    def texts(self):
        """The rewritten deck and cells file."""
        deck = [self.replaced.get(("deck", k), line) for k, line in enumerate(self.netlist.deck)]
        cells = [self.replaced.get(("cells", k), line) for k, line in enumerate(self.netlist.cells)]
        return "\n".join(deck) + "\n", "\n".join(cells + self.copies) + "\n"


def nominal_deck(deck_text):
    """The run deck with mismatch off everywhere."""
    text, count = re.subn(r"(?im)^(\.param\s+mismatch_factor\s*=\s*)1\s*$", r"\g<1>0", deck_text)
    if count == 0:
        raise NetlistError("the deck sets no mismatch_factor")
    return text


def probe_deck(deck_text, paths, output):
    """The run deck with its analysis replaced by a print of every kit device's draw."""
    start = deck_text.lower().find(".tran")
    end = deck_text.lower().find(".endc")
    if start < 0 or end < start:
        raise NetlistError("the deck has no .tran ahead of its .endc")
    # Quit from the control block, because a batch run without an analysis ends in an error.
    prints = [f"print {vector} >> {output}" for vector in paths]
    return deck_text[:start] + ".control\n" + "\n".join(prints + ["quit 0"]) + "\n" + deck_text[end:]


def draw_vector(path, model):
    kind, device, value = KIT[model]
    return f"@{kind}.{path}.{device}[{value}]"


# Runs

def run_ngspice(folder, init):
    """Run run.sp in its folder; a failed run raises."""
    log = os.path.join(folder, "run.log")
    with open(log, "w", encoding="utf-8") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=init,
                                                                   OMP_NUM_THREADS="1")).returncode
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if status != 0 or ERROR.search(text):
        raise RuntimeError(f"{folder}: ngspice failed (exit {status}), see run.log")


def offset_figure(text, where):
    """The offset_ff line of a measurement's output."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"{where}: {len(found)} offset_ff lines")
    value = float(found[0])
    if not math.isfinite(value):
        raise RuntimeError(f"{where}: offset_ff is {found[0]}")
    return value


def run_offset(folder, init):
    """Simulate one rewritten sample and measure its offset in fF."""
    run_ngspice(folder, init)
    post = subprocess.run([sys.executable, "-m", "measure.offset"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
    with open(os.path.join(folder, "post.log"), "w", encoding="utf-8") as handle:
        handle.write(post.stdout + post.stderr)
    if post.returncode != 0:
        raise RuntimeError(f"{folder}: measure.offset failed, see post.log")
    return offset_figure(post.stdout, folder)


def read_draws(folder, init, deck_text, cells_text, vectors):
    """The draw of every listed device in a deck, by vector name."""
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, "draws.txt")
    if os.path.exists(output):
        os.remove(output)
    write(folder, probe_deck(deck_text, vectors, "draws.txt"), cells_text)
    run_ngspice(folder, init)
    draws = {}
    with open(output, encoding="utf-8") as handle:
        for line in handle:
            match = VALUE.match(line.strip())
            if match:
                draws[match.group(1).lower()] = float(match.group(2))
    missing = [vector for vector in vectors if vector.lower() not in draws]
    if missing:
        raise RuntimeError(f"{folder}: no draw printed for {missing[0]} and {len(missing) - 1} more")
    return [draws[vector.lower()] for vector in vectors]


def write(folder, deck_text, cells_text):
    os.makedirs(folder, exist_ok=True)
    for name, text in (("run.sp", deck_text), ("cells.spice", cells_text)):
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(text)


def same(first, second):
    return abs(first - second) <= DRAW_TOLERANCE * max(abs(first), abs(second), 1e-30)


def check_draws(group, netlist, rewrite, texts, folder, init):
    """Check that the group keeps its draws and every other device has none."""
    leaves = netlist.leaves(netlist.top, "")
    original = [draw_vector(leaf[0], leaf[3]) for leaf in leaves]
    rewritten = [draw_vector(rewrite.paths[leaf[0]], leaf[3]) for leaf in leaves]
    deck, cells = texts
    drawn = read_draws(os.path.join(folder, "drawn"), init, deck, cells, original)
    quiet = read_draws(os.path.join(folder, "quiet"), init, nominal_deck(deck), cells, original)
    new = read_draws(os.path.join(folder, "group"), init, *rewrite.texts(), rewritten)
    inside = 0
    for leaf, before, off, after in zip(leaves, drawn, quiet, new):
        wanted = before if group_members(group, leaf) else off
        if not same(after, wanted):
            raise RuntimeError(f"{group}: {leaf[0]} draws {after!r}, expected {wanted!r}")
        inside += group_members(group, leaf)
    if inside == 0:
        raise RuntimeError(f"{group}: no device in the group")
    print(f"offset-breakdown: {group} keeps the draws of {inside} devices and zeroes {len(leaves) - inside}")
    return inside


# Statistics

def statistic(values):
    """Mean, sample standard deviation and abs(mean) + 3 sigma of a list of offsets."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError("need at least two finite values")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, abs(mean) + 3 * sigma


def largest(rows):
    """The row of largest sigma among rows that end in their list of offsets."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: statistic(row[-1])[1])


def residual(total, parts, nominal):
    """rms of what the groups' sum leaves of the whole offset, sample by sample."""
    if any(len(values) != len(total) for values in parts):
        raise ValueError("the groups have different sample counts")
    left = [whole - nominal - sum(values[k] - nominal for values in parts) for k, whole in enumerate(total)]
    return math.sqrt(statistics.fmean(value * value for value in left))


# Command

def sample_folders(spec):
    """The signoff sim run folder of each sample, by sample number."""
    bench = os.path.join(spec, "offset")
    if not os.path.isdir(bench):
        raise RuntimeError(f"{bench}: no such folder; run make offset-breakdown")
    folders = {}
    temperatures = set()
    for name in os.listdir(bench):
        match = SAMPLE_FOLDER.match(name)
        if match:
            temperatures.add(float(match.group(1)))
            folders[int(match.group(2))] = os.path.join(bench, name)
    if sorted(folders) != list(range(1, SAMPLES + 1)):
        raise RuntimeError(f"{bench}: expected samples 1 to {SAMPLES}, found {len(folders)}")
    if len(temperatures) != 1:
        raise RuntimeError(f"{bench}: runs at {len(temperatures)} temperatures")
    return folders, temperatures.pop()


def read_text(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def same_netlist(first, second):
    """Whether two run decks differ at most in their seed."""
    seed = re.compile(r"(?im)^(\.option\s+seed=)[0-9]+")
    return seed.sub(r"\g<1>0", first) == seed.sub(r"\g<1>0", second)


def table(rows, nominal, left, command, commit, day, temperature):
    sigmas = [statistic(values)[1] for _, _, values in rows[1:]]
    lines = [
        "Offset by mismatch group",
        "========================",
        "",
        ".. This file is written by doc/offset_breakdown.py from the run folder of make offset-breakdown.",
        "",
        f"These figures come from `make offset-breakdown` of {day} on commit {commit}, at tt and "
        f"{temperature:g} °C in the low range. It runs `{command}`, the offset row's 30 fixed seeds "
        "on the extracted core, and then reruns each sample with the mismatch of one group alone. "
        "Every device outside the group is instantiated through a wrapper that sets mismatch_factor "
        "to 0, so each device of the group keeps the draw that it has in the whole run. Before a "
        "group's runs the script prints every kit device's draw in the whole run, in a run without "
        "mismatch and in the group's run, and stops on any difference. Offsets are in fF of ΔC, and "
        "σ is the sample standard deviation of the 30 samples.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Group",
        "     - Devices",
        "     - Mean",
        "     - σ",
        "     - abs(mean) + 3σ",
    ]
    for name, words, values in rows:
        mean, sigma, worst = statistic(values)
        lines += [f"   * - {name}", f"     - {words}", f"     - {mean:+.3f} fF", f"     - {sigma:.3f} fF",
                  f"     - {worst:.3f} fF"]
    lines += [
        "",
        f"With no mismatch at all the offset is {nominal:+.3f} fF. The groups' σ add in power to "
        f"{math.sqrt(sum(sigma * sigma for sigma in sigmas)):.3f} fF. Sample by sample, the sum of "
        "the groups' offsets, each less the offset without mismatch, differs from the whole run's "
        f"offset less the same figure by {left:.3f} fF rms.",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="offset of the offset row's samples by mismatch group")
    parser.add_argument("spec", help="spec folder of a signoff sim run of the offset bench with 30 samples")
    parser.add_argument("output")
    parser.add_argument("commit")
    parser.add_argument("command", help="the signoff sim command that made the spec folder")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "offset_breakdown"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    folders, temperature = sample_folders(arguments.spec)
    init = os.path.join(os.path.dirname(os.path.abspath(arguments.spec)), "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise RuntimeError(f"{init}: no .spiceinit")
    day = datetime.date.fromtimestamp(os.path.getmtime(folders[1])).isoformat()
    whole = [offset_figure(read_text(os.path.join(folders[k], "post.log")), folders[k])
             for k in range(1, SAMPLES + 1)]
    texts = {k: (read_text(os.path.join(folder, "run.sp")), read_text(os.path.join(folder, "cells.spice")))
             for k, folder in folders.items()}
    for k in range(2, SAMPLES + 1):
        if not same_netlist(texts[k][0], texts[1][0]) or texts[k][1] != texts[1][1]:
            raise RuntimeError(f"{folders[k]}: the deck differs from the first sample's in more than the seed")
    print(f"offset-breakdown: {SAMPLES} samples at {temperature:g} C from {arguments.spec}")
    shutil.rmtree(arguments.work, ignore_errors=True)

    # check the draws of each group on the first sample, and rewrite every sample
    jobs = []
    for group, _, _ in GROUPS:
        netlist = Netlist(*texts[1])
        check_draws(group, netlist, Rewrite(netlist, group), texts[1], os.path.join(arguments.work, "draws", group),
                    init)
        for k in range(1, SAMPLES + 1):
            folder = os.path.join(arguments.work, group, f"sample_{k}")
            write(folder, *Rewrite(Netlist(*texts[k]), group).texts())
            jobs.append((group, k, folder))
    folder = os.path.join(arguments.work, "nominal")
    write(folder, nominal_deck(texts[1][0]), texts[1][1])
    jobs.append(("nominal", 1, folder))

    # run every sample of every group, and the run without mismatch
    # Cancel the queued runs on the first failure, which voids the whole table.
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_offset, folder, init): (group, k) for group, k, folder in jobs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                group, k = futures[future]
                results[group, k] = future.result()
                print(f"offset-breakdown: {done}/{len(jobs)} {group} sample {k}: {results[group, k]:+.4f} fF")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # tabulate
    rows = [("all", "every device, the offset row's own runs", whole)]
    rows += [(group, words, [results[group, k] for k in range(1, SAMPLES + 1)]) for group, words, _ in GROUPS]
    nominal = results["nominal", 1]
    left = residual(whole, [values for _, _, values in rows[1:]], nominal)
    lines = table(rows, nominal, left, arguments.command, arguments.commit, day, temperature)
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    name, _, values = largest(rows[1:])
    print(f"offset-breakdown: largest group {name}, sigma {statistic(values)[1]:.3f} fF; wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, RuntimeError, ValueError) as error:
        sys.exit(f"offset-breakdown: {error}")
