#!/usr/bin/env python3
# P against N wiring capacitance of the ring's stage nodes

import os
import re
import sys
from pathlib import Path

from lv_stress import StressError, read_netlist

CELL = "vco_ring"
PAIRS = (("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("ckp", "ckn"))
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?$")


class BalanceError(RuntimeError):
    """A netlist whose stage node capacitance can't be read."""


def log(message):
    print(f"ring_balance: {message}", flush=True)


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise BalanceError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def node_capacitance(lines, cell=CELL):
    """Sum of every capacitor on each net inside the subcircuit, in farads."""
    totals, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise BalanceError(f"capacitor line {line!r} is short")
            farads = value(words[3])
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + farads
    if not found:
        raise BalanceError(f"no subcircuit {cell}")
    return totals


def balance(totals, pairs=PAIRS):
    """Each pair's P and N capacitance and their difference over their mean, in %."""
    rows = []
    for positive, negative in pairs:
        for net in (positive, negative):
            if totals.get(net, 0.0) <= 0.0:
                raise BalanceError(f"no capacitance on stage node {net}")
        cp, cn = totals[positive], totals[negative]
        rows.append((positive, negative, cp, cn, 200.0 * abs(cn - cp) / (cn + cp)))
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = balance(node_capacitance(read_netlist(folder / "run.sp")))
    except (BalanceError, StressError) as error:
        print(f"ring_balance: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for positive, negative, cp, cn, percent in rows:
        log(f"{positive} {cp * 1e15:.2f} fF, {negative} {cn * 1e15:.2f} fF, {percent:.2f}%")
    print(f"pn_cap_balance_pct = {max(row[4] for row in rows):.3f}")


if __name__ == "__main__":
    main()
