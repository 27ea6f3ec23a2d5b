#!/usr/bin/env python3
# Largest thin-oxide terminal voltage

import itertools
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lanelib.startfile import StartFileError, read_start_file  # noqa: E402

LV_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
RAW_FILES = ("lv_dc_corner.raw", "lv_dc_hot.raw")

# Supplies of the stress point
VCC_HIGH = 2.625
VDD_HIGH = 1.26

# Holds on every node of ss_hot's generated lane start, written by "lv_stress.py holds"
# The start is at VCC 2.375 V and VDD 1.14 V. The nodes at VDD are raised to 1.26 V.
STARTS = ROOT / "benches" / "start"
HOLDS = STARTS / "lv_stress_holds.sp"
HOT_START = ("ss_hot", 1.14)
HOLD_GAINS = ("hold_hot",)

# A node within this of the start's VDD sits at VDD.
AT_VDD_V = 0.002

# Nodes of the lane bench that the stress deck does not have, or drives itself
NOT_HELD = ("vcc", "vdd", "vctl", "time")
NOT_HELD_PREFIX = "tx_"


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
    """Node voltages at the last point of an ASCII raw file, with every point checked."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"operating point {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        if points < 1 or len(tokens) != points * (count + 1):
            raise ValueError(f"{len(tokens)} values for {points} points of {count} vectors")
        for point in range(points):
            if int(tokens[point * (count + 1)]) != point:
                raise ValueError(f"point {point} is out of order")
        values = [float(value) for value in tokens[(points - 1) * (count + 1) + 1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise StressError(f"{path} is not an ASCII raw file: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise StressError(f"{path} holds a value that is not a number at its last point")
    voltages = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1].lower()] = value
    return voltages


def check_released(voltages, name):
    """Fail a sweep that stopped before the stress supplies, or with a hold still on."""
    # The gains are exactly zero at the end of a sweep, and the supplies within rounding of their levels.
    for node, level, tolerance in (("vcc", VCC_HIGH, 1e-9), ("vdd", VDD_HIGH, 1e-9),
                                   *[(gain, 0.0, 0.0) for gain in HOLD_GAINS]):
        if node not in voltages:
            raise StressError(f"{name} has no voltage for {node}")
        if abs(voltages[node] - level) > tolerance:
            raise StressError(f"{name} ends with {node} at {voltages[node]:.6g} V, not {level:g} V; "
                              "the sweep did not reach its end")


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


def read_start(corner, folder=STARTS):
    """Node voltages of a corner's generated lane start and of its data path start."""
    found = {}
    for path in (Path(folder) / f"lane_{corner}.txt", Path(folder) / "words" / f"lane_{corner}.txt"):
        if not path.is_file():
            raise StressError(f"start {path} is missing")
        try:
            found.update((name.lower(), value) for name, value in read_start_file(path).items())
        except StartFileError as error:
            raise StressError(str(error)) from None
    return found


def hold_lines(gain, start, vdd):
    """One B source a node, drawing the gain node's value in siemens times the node's distance from its level."""
    lines = []
    for index, (node, value) in enumerate(sorted(start.items())):
        if node in NOT_HELD or node.startswith(NOT_HELD_PREFIX) or "#" in node:
            continue
        if abs(value - vdd) < AT_VDD_V:
            value += VDD_HIGH - vdd
        lines.append(f"B{gain}_{index} {node} 0 I = v({gain}) * (v({node}) - {value:.6f})")
    if not lines:
        raise StressError(f"no node to hold for {gain}")
    return lines


def write_holds(folder=STARTS, output=HOLDS):
    """Write the stress deck's holds from the lane's generated start."""
    corner, vdd = HOT_START
    lines = hold_lines("hold_hot", read_start(corner, folder), vdd)
    header = f"* Generated by benches/lv_stress.py holds from the lane start of {corner}; do not edit"
    Path(output).write_text("\n".join([header, *lines]) + "\n")
    log(f"wrote {output}: {len(lines)} holds")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        top, subckts = parse(read_netlist(folder / "run.sp"))
        devices = lv_devices(top, subckts)
        log(f"{len(devices)} thin-oxide devices")
        results = []
        for name in RAW_FILES:
            voltages = read_raw(folder / name)
            check_released(voltages, name)
            value, path, pair = worst(devices, voltages)
            log(f"{name}: {value:.4f} V across {pair} of {path}")
            results.append(value)
    except StressError as error:
        print(f"lv_stress: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print(f"lv_vmax_v = {max(results):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["holds"]:
        write_holds()
    else:
        main()
