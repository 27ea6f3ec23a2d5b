#!/usr/bin/env python3
# Largest thin-oxide terminal voltage

import itertools
import os
import sys
from pathlib import Path

LV_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
RAW_FILES = ("lv_op_corner.raw", "lv_op_hot.raw")


class StressError(RuntimeError):
    """A netlist or operating point that can't be read."""


def log(message):
    print(f"lv_stress: {message}", flush=True)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_netlist(path, seen=None):
    """Logical lines of a netlist and of every file it includes, kit libraries left out."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise StressError(f"netlist {path} is missing")
    lines = []
    for line in logical_lines(path.read_text()):
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += read_netlist(path.parent / name, seen)
        else:
            lines.append(line)
    return lines


def parse(lines):
    """Top-level instances and subcircuits, each instance as (name, nets, cell)."""
    top, subckts, stack = [], {}, []
    control = False
    for line in lines:
        words = line.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
            continue
        if control:
            continue
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            stack.append((words[1], ports, []))
        elif words[0] == ".ends":
            if not stack:
                raise StressError(".ends without .subckt")
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise StressError(f"instance with no cell: {line!r}")
            instance = (words[0], nodes[:-1], nodes[-1])
            (stack[-1][2] if stack else top).append(instance)
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return top, subckts


def lv_devices(top, subckts):
    """Every thin-oxide MOS as (path, [d, g, s, b] nets), with nets named as ngspice names them."""
    devices = []

    def walk(instances, prefix, mapping):
        for name, nets, cell in instances:
            path = f"{prefix}.{name}" if prefix else name
            outer = [mapping.get(net, net if net == "0" or not prefix else f"{prefix}.{net}") for net in nets]
            if cell in LV_CELLS:
                if len(outer) != 4:
                    raise StressError(f"{path} has {len(outer)} terminals, not 4")
                devices.append((path, outer))
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(outer):
                    raise StressError(f"{path} connects {len(outer)} nets to {cell}'s {len(ports)} ports")
                walk(body, path, dict(zip(ports, outer)))

    walk(top, "", {})
    return devices


def read_raw(path):
    """Node voltages at the first point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"operating point {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        first = [lines[values_at].split()[1]] + [lines[values_at + index].strip() for index in range(1, count)]
        values = [float(value) for value in first]
    except (StopIteration, ValueError, IndexError) as error:
        raise StressError(f"{path} is not an ASCII raw file with one point: {error}") from error
    voltages = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1].lower()] = value
    return voltages


def worst(devices, voltages):
    """Largest voltage across any two terminals: (volts, device path, terminal pair)."""
    if not devices:
        raise StressError("no thin-oxide device found")
    best = None
    for path, nets in devices:
        levels = []
        for net in nets:
            if net == "0":
                levels.append(0.0)
            elif net in voltages:
                levels.append(voltages[net])
            else:
                raise StressError(f"{path}: no voltage for net {net}")
        for (first, a), (second, b) in itertools.combinations(zip(TERMINALS, levels), 2):
            if best is None or abs(a - b) > best[0]:
                best = (abs(a - b), path, first + second)
    return best


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        top, subckts = parse(read_netlist(folder / "run.sp"))
        devices = lv_devices(top, subckts)
        log(f"{len(devices)} thin-oxide devices")
        results = []
        for name in RAW_FILES:
            value, path, pair = worst(devices, read_raw(folder / name))
            log(f"{name}: {value:.4f} V across {pair} of {path}")
            results.append(value)
    except StressError as error:
        print(f"lv_stress: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print(f"lv_vmax_v = {max(results):.4f}")


if __name__ == "__main__":
    main()
