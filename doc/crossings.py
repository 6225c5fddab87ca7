#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPREAD_FIGURE = "ac.gain500_db"
SPREAD_GOAL = "gain_spread_db"
SIGNOFF_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<plain>.+?)|(?P<other>Configured|Extracted) netlists); runs in ")


class Failure(Exception):
    pass


# CONFIGURATION

def load_config(path, seen=()):
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise Failure(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}") from None

    merged = {"spec": [], "corner": [], "goal": []}
    includes = entries.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, values in load_config(included, (*seen, path)).items():
            merged[key] += values
    for key in merged:
        merged[key] += entries.get(key, [])
    return merged


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.bench, _, self.quantity = self.figure.rpartition(".")
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners", [])
        self.samples = entry.get("samples", 0)
        temperatures = entry.get("at", {}).get("temp", [])
        self.temperatures = temperatures if isinstance(temperatures, list) else [temperatures]
        supplies = entry.get("at", {}).get("vdd", [])
        self.supplies = supplies if isinstance(supplies, list) else [supplies]

    @property
    def limited(self):
        return self.low is not None or self.high is not None

    @property
    def typical_only(self):
        return self.corners == ["tt"]

    # A row that sets its own supply is a test condition, which a crossing does not run.
    @property
    def conditioned(self):
        return bool(self.supplies)


class Limit:
    def __init__(self, rows):
        lows = [row.low for row in rows if row.low is not None]
        highs = [row.high for row in rows if row.high is not None]
        self.low = max(lows) if lows else None
        self.high = min(highs) if highs else None

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins, default=0.0)

    def __str__(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:.7g}")
        if self.high is not None:
            words.append(f"at most {self.high:.7g}")
        return ", ".join(words) or "none"


class Figure:
    """The rows on one figure, split into those judged at a crossing and those shown only."""

    def __init__(self, name, rows):
        self.name = name
        self.rows = rows
        self.unit = next((row.unit for row in rows if row.unit), "")
        limited = [row for row in rows if row.limited]
        judged = [row for row in limited if not row.typical_only and not row.conditioned]
        binding = [row for row in judged if not row.stretch]
        self.judged = bool(judged)
        self.stretch = bool(judged) and not binding
        self.limit = Limit(binding or judged or limited)
        typical = [row for row in limited if row.typical_only]
        self.typical_limit = Limit(typical) if judged and typical else None
        conditioned = [row for row in limited if row.conditioned and not row.typical_only]
        self.conditions = [(Limit([row]), row.temperatures, row.supplies) for row in conditioned] if judged else []
        self.temperatures = sorted({temp for row in (binding or judged) for temp in row.temperatures})

    def status(self, value):
        if not self.judged:
            return "tt only, not judged" if self.limit.low is not None or self.limit.high is not None else "no limit"
        word = "met" if self.limit.margin(value) >= 0 else "missed"
        return word + " (stretch)" * self.stretch


def figures_of(config, benches):
    grouped = {}
    for entry in config["spec"]:
        row = Row(entry)
        if row.bench in benches and not row.samples:
            grouped.setdefault(row.figure, []).append(row)
    order = {bench: index for index, bench in enumerate(benches)}
    names = sorted(grouped, key=lambda name: order[name.rpartition(".")[0]])
    return [Figure(name, grouped[name]) for name in names]


def spread_limit(config):
    for goal in config["goal"]:
        if goal.get("figure") == SPREAD_GOAL and goal.get("max") is not None:
            return float(goal["max"])
    raise Failure(f"no [[goal]] on {SPREAD_GOAL} with a max")


def corners_of(config, names):
    known = {corner["name"]: corner for corner in config["corner"]}
    missing = [name for name in names if name not in known]
    if missing:
        raise Failure(f"no [[corner]] named {', '.join(missing)}")
    return [known[name] for name in names]


# RUNS

def read_values(runs, corner, figures):
    """{figure: [values]} of one corner, taken from the rows that signoff wrote."""
    path = runs / corner["name"] / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise Failure(f"{path} does not start with the header row,where,value")

    figure_of = {row.name: figure.name for figure in figures for row in figure.rows}
    found = {figure.name: [] for figure in figures}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise Failure(f"{path} line {number} has {len(line)} fields")
        name, where, text = line[:3]
        if name not in figure_of:
            continue
        words = where.split()
        if not words or words[0] != corner["name"]:
            raise Failure(f"{path} line {number} is at {where!r}, not at {corner['name']}")
        try:
            value = float(text)
        except ValueError:
            raise Failure(f"{path} line {number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise Failure(f"{path} line {number}: {name} is {text}, not finite")
        temp = float(corner["temp"])
        for word in words[1:]:
            key, _, setting = word.partition("=")
            if key == "temp":
                temp = float(setting)
        if temp != float(corner["temp"]):
            raise Failure(f"{path} line {number}: {name} ran at {temp:g} C, not at the corner's {corner['temp']:g} C")
        found[figure_of[name]].append(value)

    for name, values in found.items():
        if not values:
            raise Failure(f"{path} holds no value of {name}")
    return {name: list(dict.fromkeys(values)) for name, values in found.items()}


def read_netlist(runs, corner, core):
    path = runs / f"{corner['name']}.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    matches = [match for match in map(SIGNOFF_LINE.match, lines) if match]
    if not matches:
        raise Failure(f"{path} has no line 'Not a sign-off. ...' that names the netlists")
    match = matches[-1]
    if match["other"]:
        return "extraction"
    plain = re.split(r", | and ", match["plain"])
    if core in plain:
        return "schematic"

    # signoff names five cells at most, so a longer list may hide the core.
    if any(re.fullmatch(r"\d+ more", name) for name in plain):
        return "schematic" if (runs / corner["name"] / "netlists" / f"{core}.schematic.spice").is_file() else "extraction"
    return "extraction"


# TABLES

def pick(figure, values, reference=None):
    if len(values) == 1:
        return values[0]
    if reference is not None:
        return max(values, key=lambda value: abs(value - reference))
    if figure.limit.low is None and figure.limit.high is None:
        raise Failure(f"{figure.name} has {len(values)} different values and no limit to take the worst by")
    return min(values, key=figure.limit.margin)


def number(value):
    return f"{value:#.4g}"


def write(output, crossings, reference, figures, measured, netlists, core, bound):
    spread_figure = next(figure for figure in figures if figure.name == SPREAD_FIGURE)
    typical = measured[reference["name"]][SPREAD_FIGURE]
    if len(typical) > 1:
        raise Failure(f"{SPREAD_FIGURE} has {len(typical)} different values at {reference['name']}, so there is no one reference")
    typical = typical[0]

    kinds = set(netlists.values())
    if len(kinds) > 1:
        raise Failure(f"{core} was simulated from its schematic at some corners and from its extraction at others: "
                      + ", ".join(f"{name} {kind}" for name, kind in netlists.items()))
    kind = kinds.pop()
    source = "its schematic" if kind == "schematic" else "its extraction"

    lines = [
        f"Generated by doc/crossings.py from `make crossings`, with the core ({core}) simulated from {source} at every corner.",
        "",
        "# Crossing corners",
        "",
        "The short benches of the front end are run at the corners where the specification's ranges of "
        "process, temperature, supply and passives cross beyond the four locked corners. "
        "These corners are also project corners of the sign-off configuration, so CI judges every row there, "
        "and this table adds the noise at each crossing's own temperature and the spread of every crossing. "
        "The typical corner is run with them as the reference for the gain spread.",
        "",
        "| Corner | Process | Temp (C) | VDD (V) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in [reference, *crossings]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += [
        "",
        "Every bench runs at its corner's own temperature, the noise bench included, although the locked noise row is "
        "simulated at 105 C. Rows bound to tt alone are shown at the crossings for information and are not judged. "
        "The mismatch rows are left out, because these runs have no mismatch samples.",
        "",
        "## Gain spread",
        "",
        f"The spread is {SPREAD_FIGURE} at the crossing minus its value at {reference['name']} "
        f"({number(typical)} dB), and the specification's bound is ±{bound:g} dB.",
        "",
        "| Crossing | Gain at 500 MHz (dB) | Spread (dB) | Status |",
        "|---|---|---|---|",
    ]
    misses = []
    spreads = []
    for corner in crossings:
        value = pick(spread_figure, measured[corner["name"]][SPREAD_FIGURE], typical)
        spread = value - typical
        spreads.append((spread, corner["name"]))
        status = "met" if abs(spread) <= bound else "missed"
        lines.append(f"| {corner['name']} | {number(value)} | {spread:+.2f} | {status} |")
        if status == "missed":
            misses.append(f"{corner['name']}: gain spread {spread:+.2f} dB, beyond ±{bound:g} dB")
    worst, where = max(spreads, key=lambda pair: abs(pair[0]))
    lines += ["", f"The worst spread is {worst:+.2f} dB at {where}, "
              + ("within" if abs(worst) <= bound else "outside") + f" ±{bound:g} dB.", ""]

    lines += [
        "## Figures",
        "",
        "| Crossing | Figure | Limit | Value | Unit | Temp (C) | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in crossings:
        for figure in figures:
            values = measured[corner["name"]][figure.name]
            value = pick(figure, values, typical if figure is spread_figure else None)
            status = figure.status(value)
            notes = []
            if figure.temperatures and float(corner["temp"]) not in figure.temperatures:
                notes.append(f"locked row at {', '.join(f'{temp:g}' for temp in figure.temperatures)} C")
            if figure.typical_limit:
                notes.append(f"{figure.typical_limit} at tt only")
            for condition, temperatures, supplies in figure.conditions:
                settings = [f"{temp:g} C" for temp in temperatures] + [f"{supply:g} V" for supply in supplies]
                notes.append(f"{condition} at {' and '.join(settings)} only")
            limit = str(figure.limit) + f" ({', '.join(notes)})" * bool(notes)
            lines.append(f"| {corner['name']} | {figure.name} | {limit} | {number(value)} | {figure.unit} "
                         f"| {corner['temp']:g} | {status} |")
            if status.startswith("missed"):
                misses.append(f"{corner['name']}: {figure.name} is {number(value)} {figure.unit}, {limit}".replace(" ,", ",")
                              + " (stretch)" * figure.stretch)

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["No figure is missed at the crossings."]
    Path(output).write_text("\n".join(lines) + "\n")
    return misses, worst, where


def main():
    parser = argparse.ArgumentParser(description="Write the table of the crossing runs.")
    parser.add_argument("--config", default="signoff/farna.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--reference", default="tt")
    parser.add_argument("--corners", nargs="+", default=["ss_hot_low", "ff_hot_high", "ss_cold_low", "ff_cold_high"])
    parser.add_argument("--benches", nargs="+", default=["ac", "noise", "s22", "loopback", "cmfb", "startup"])
    parser.add_argument("--core", default="farna_core")
    parser.add_argument("--output", default="doc/crossings.md")
    args = parser.parse_args()

    try:
        config = load_config(args.config)
        figures = figures_of(config, args.benches)
        if SPREAD_FIGURE not in [figure.name for figure in figures]:
            raise Failure(f"no row names {SPREAD_FIGURE}")
        bound = spread_limit(config)
        reference, *crossings = corners_of(config, [args.reference, *args.corners])
        if not crossings:
            raise Failure("no crossing corner was given")

        runs = Path(args.runs)
        measured = {}
        netlists = {}
        for corner in [reference, *crossings]:
            measured[corner["name"]] = read_values(runs, corner, figures)
            netlists[corner["name"]] = read_netlist(runs, corner, args.core)
        misses, worst, where = write(args.output, crossings, reference, figures, measured, netlists, args.core, bound)
    except KeyError as error:
        sys.exit(f"Error: the configuration has no key {error} where it is needed")
    except Failure as error:
        sys.exit(f"Error: {error}")

    print(f"{args.output}: {len(crossings)} crossings, {len(misses)} missed, worst gain spread {worst:+.2f} dB at {where}")


if __name__ == "__main__":
    main()
