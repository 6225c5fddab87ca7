#!/usr/bin/env python3
import math
import os
import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")

# Devices judged, by cell, polarity, gate net and the two channel nets (drain and source in
# either order, because the extraction keeps whichever order Magic found). Every instance of
# a cell must hold exactly one device for each entry.
DEVICES = [
    ("tail_n", "farna_core", "n", "nbias", {"sn", "vss"}),
    ("tail_p", "farna_core", "p", "pg", {"sp", "vdd"}),
    ("pair_n", "farna_core", "n", "gnp", {"sn", "outn"}),
    ("pair_n", "farna_core", "n", "gnn", {"sn", "outp"}),
    ("pair_p", "farna_core", "p", "gpp", {"sp", "outn"}),
    ("pair_p", "farna_core", "p", "gpn", {"sp", "outp"}),
    ("cmfb_tail", "farna_core", "n", "ncmfb", {"cs", "vss"}),
    ("sink", "farna_buffer", "n", "nbuf", {"out", "vss"}),
]
GROUPS = ["tail_n", "tail_p", "pair_n", "pair_p", "cmfb_tail", "sink"]


def fail(message):
    sys.exit(f"Error: {message}")


def read_lines(path):
    if not os.path.isfile(path):
        fail(f"{path} not found")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip().lower()
            if line.startswith("+"):
                if not lines:
                    fail(f"{path} starts with a continuation line")
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


# NETLIST
def read_netlist(paths):
    """Subcircuit bodies and the top-level lines of the decks, with continuations joined."""
    subcircuits = {}
    top = []
    for path in paths:
        current = None
        for line in read_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    fail(f"{path}: .subckt {words[1]} opens inside {current}")
                current = words[1]
                if current in subcircuits:
                    fail(f"{path}: .subckt {current} is defined twice")
                subcircuits[current] = []
            elif words[0] == ".ends":
                if current is None:
                    fail(f"{path}: .ends without .subckt")
                current = None
            elif words[0] == ".control":
                break
            elif current is not None:
                subcircuits[current].append(words)
            else:
                top.append(words)
        if current is not None:
            fail(f"{path}: .subckt {current} is not closed")
    return subcircuits, top


def instance(words):
    """Name, nets and subcircuit of an x line; parameters are dropped."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        fail(f"instance line without nets and a subcircuit: {' '.join(words)}")
    return words[0], nodes[:-1], nodes[-1]


def find_mos(subcircuits, top):
    """Each MOS with the cell it sits in, its instance path and its local nets."""
    found = []

    def walk(lines, cell, path, depth):
        if depth > 20:
            fail(f"subcircuits nest more than 20 deep under {'.'.join(path)}")
        for words in lines:
            if not words[0].startswith("x"):
                continue
            name, nets, model = instance(words)
            match = MOS_MODEL.match(model)
            if match:
                if len(nets) != 4:
                    fail(f"{model} {name} in {cell} has {len(nets)} nets, not four")
                drain, gate, source, body = nets
                found.append({"cell": cell, "path": path + [name], "type": match.group(1),
                              "gate": gate, "channel": {drain, source}})
            elif model in subcircuits:
                walk(subcircuits[model], model, path + [name], depth + 1)

    walk(top, None, [], 0)
    return found


def cell_paths(subcircuits, top, wanted):
    """Instance paths of one cell."""
    paths = []

    def walk(lines, path):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            name, _, model = instance(words)
            if model == wanted:
                paths.append(path + [name])
            elif model in subcircuits:
                walk(subcircuits[model], path + [name])

    walk(top, [])
    return paths


# DEVICE TABLE
def read_show(path):
    """Device name to vds and vdsat, from the tables that ngspice's show prints."""
    table = {}
    names = None
    for words in (line.split() for line in read_lines(path)):
        if words[0] == "device":
            names = words[1:]
            continue
        if words[0] not in ("vds", "vdsat") or names is None:
            continue
        if len(words) != len(names) + 1:
            fail(f"{path}: {words[0]} has {len(words) - 1} values for {len(names)} devices")
        for name, text in zip(names, words[1:]):
            try:
                value = float(text)
            except ValueError:
                fail(f"{path}: {words[0]} of {name} is not a number: {text}")
            if not math.isfinite(value):
                fail(f"{path}: {words[0]} of {name} is {text}")
            entry = table.setdefault(name, {})
            if words[0] in entry:
                fail(f"{path}: {name} is listed twice")
            entry[words[0]] = value
    if not table:
        fail(f"{path} holds no device table with vds and vdsat")
    return table


def lookup(table, path, show_path):
    # show cuts each name to its column, so a device is known by the prefix of its path
    prefix = "m." + ".".join(path) + "."
    hits = [name for name in table if name.startswith(prefix)]
    if len(hits) != 1:
        fail(f"{show_path}: {len(hits)} entries for {'.'.join(path)} (names cut short or missing)")
    entry = table[hits[0]]
    for key in ("vds", "vdsat"):
        if key not in entry:
            fail(f"{show_path}: no {key} for {'.'.join(path)}")
    if entry["vdsat"] <= 0:
        fail(f"{show_path}: vdsat of {'.'.join(path)} is {entry['vdsat']}")
    return abs(entry["vds"]) - entry["vdsat"]


def main():
    # INPUT
    if len(sys.argv) >= 3:
        show_path, netlist_paths = sys.argv[1], sys.argv[2:]
    elif len(sys.argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
        show_path = os.path.join(folder, "saturation_show.txt")
        netlist_paths = [os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")]
    else:
        fail("give the device table and the netlists, or set SIGNOFF_DIR")

    subcircuits, top = read_netlist(netlist_paths)
    table = read_show(show_path)
    devices = find_mos(subcircuits, top)

    # MARGINS
    margins = {group: [] for group in GROUPS}
    for cell in sorted({entry[1] for entry in DEVICES}):
        paths = cell_paths(subcircuits, top, cell)
        if not paths:
            fail(f"no instance of {cell} in the netlists")
        for path in paths:
            for group, rule_cell, polarity, gate, channel in DEVICES:
                if rule_cell != cell:
                    continue
                hits = [device for device in devices
                        if device["path"][:-1] == path and device["type"] == polarity
                        and device["gate"] == gate and device["channel"] == channel]
                if len(hits) != 1:
                    fail(f"{len(hits)} {polarity}fets in {'.'.join(path)} ({cell}) with gate {gate} "
                         f"between {' and '.join(sorted(channel))}, not one")
                margin = lookup(table, hits[0]["path"], show_path)
                margins[group].append((margin, ".".join(hits[0]["path"])))

    # FIGURES
    worst = min(item for values in margins.values() for item in values)
    for group in GROUPS:
        print(f"margin_{group}_v = {min(margins[group])[0]:.4f}")
    print(f"margin_min_v = {worst[0]:.4f}")
    print(f"least margin at {worst[1]}")


if __name__ == "__main__":
    main()
