"""Voltage stress on thin-oxide devices

The worst voltage across any pair of terminals (bulk included) of every sg13_lv device over a transient,
from the flattened netlist of a signoff run folder and the binary rawfile that its deck wrote.
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
RATING_V = 1.32
GROUND = {"0", "gnd"}


class StressError(Exception):
    """The netlist or the rawfile is missing, garbled or lacks a node."""


def joined_lines(text):
    """SPICE lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(texts):
    """Subcircuits {name: (ports, instance lines)} and the top-level instance lines of the given texts."""
    cells = {}
    top = []
    current = None
    for text in texts:
        for line in joined_lines(text):
            line = re.sub(r"^\*\*\.(subckt|ends)", r".\1", line).lower()
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                (cells[current][1] if current else top).append(words)
    return cells, top


def instance(words):
    """Name, nets and the subcircuit of an X line, its parameters left out."""
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise StressError(f"instance without nets or subcircuit: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def thin_oxide_devices(cells, top):
    """Every sg13_lv device as (path, model, {terminal: node}) with ngspice's hierarchical node names."""
    found = []

    def expand(lines, prefix, nets):
        for words in lines:
            name, pins, cell = instance(words)
            mapped = [nets(pin) for pin in pins]
            path = prefix + name
            if cell in THIN_OXIDE:
                if len(mapped) != len(TERMINALS):
                    raise StressError(f"{path}: {len(mapped)} terminals where {len(TERMINALS)} are expected")
                found.append((path, cell, dict(zip(TERMINALS, mapped))))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nets for the {len(ports)} ports of {cell}")
                binding = dict(zip(ports, mapped))
                expand(body, path + ".",
                       lambda net, binding=binding, path=path: binding.get(net, net if net in GROUND else f"{path}.{net}"))

    expand(top, "", lambda net: net)
    return found


def read_raw(path):
    """Time and node voltages {node: samples} of an ngspice binary rawfile of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", "") or len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed against {count}, or a complex plot")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data where {8 * count * points} are needed")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a sample is not finite")
    if names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time")
    voltages = {name[2:-1]: table[:, index] for index, name in enumerate(names) if name.startswith("v(")}
    return table[:, 0], voltages


def worst_stress(devices, time, voltages):
    """For each device, the largest voltage across any pair of its terminals, where and when it occurs."""
    zero = np.zeros_like(time)

    def node(name):
        if name in GROUND:
            return zero
        if name not in voltages:
            raise StressError(f"no voltage of node {name} in the rawfile")
        return voltages[name]

    rows = []
    for path, model, pins in devices:
        worst = (-1.0, "", 0.0)
        for first, second in itertools.combinations(TERMINALS, 2):
            if pins[first] == pins[second]:
                continue
            across = np.abs(node(pins[first]) - node(pins[second]))
            index = int(np.argmax(across))
            if across[index] > worst[0]:
                worst = (float(across[index]), first + second, float(time[index]))
        if worst[0] < 0:
            worst = (0.0, "", 0.0)
        rows.append({"device": path, "model": model, "volts": worst[0], "pair": worst[1], "time": worst[2]})
    return sorted(rows, key=lambda row: row["volts"], reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff run folder holding run.sp, cells.spice and the rawfile")
    parser.add_argument("--raw", default="stress.raw", help="rawfile name inside the folder")
    parser.add_argument("--show", type=int, default=12, help="devices to list, worst first")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    print(f"stress: reading {folder}", file=sys.stderr)
    try:
        texts = [(folder / name).read_text() for name in ("run.sp", "cells.spice")]
        devices = thin_oxide_devices(*read_netlist(texts))
        if not devices:
            raise StressError("no sg13_lv device in the netlist")
        time, voltages = read_raw(folder / args.raw)
        rows = worst_stress(devices, time, voltages)
    except (StressError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 2
    for row in rows[:args.show]:
        print(f"stress: {row['device']} ({row['model']}) {row['volts']:.3f} V across {row['pair']} "
              f"at {row['time'] * 1e6:.4f} us")
    over = [row for row in rows if row["volts"] > RATING_V]
    for row in over[args.show:]:
        print(f"stress: {row['device']} ({row['model']}) {row['volts']:.3f} V across {row['pair']}")
    print(f"stress_devices = {len(rows)}")
    print(f"stress_worst_v = {rows[0]['volts']:.4f}")
    print(f"stress_over_rating = {len(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
