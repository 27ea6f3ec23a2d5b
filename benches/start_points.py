#!/usr/bin/env python3
# Operating point start for the clock path benches

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bierate.toml"

# Each holding latch is set to this swing a side about its balanced level for the second pass.
LATCH_SWING = 0.25

# A node that moves by less than this over the runs gets one value.
STEADY_V = 1e-3

# The supply runs raise VCC and VDD by this fraction.
SUPPLY_STEP = 0.05

DESCRIPTION = """\
Write the nodesets that start a bench's operating point.

The first pass solves the deck's operating points at the corner from the nodesets that the deck
has, or by gmin stepping where there are none yet. The second pass starts from those solutions
with each holding latch held in one state by .ic. The third pass starts plain Newton steps from
nodesets on every node of the second, with nothing held, and must converge without gmin stepping
and keep every latch in its state. Its solution is written as .nodeset lines into the bench's
include file. Nodes that follow VCC or VDD are written relative to that supply, and nodes that
move with the band or the control voltage are written as expressions of the deck's parameters,
piecewise linear in the control voltage between the points that the runs solve.

Run it again after any change to the circuits of the benches:

    python3 benches/start_points.py pdcp ring ring_curve ring_alone    (or make start-points)

The header and cells come from a signoff sim run of the bench at the corner, through the
configuration of its recipe, which the script starts in build/start_points/ (a few minutes),
unless --from names the --out folder of such a run. The passes take two to ten minutes a deck, the longer without old nodesets.
"""


class StartError(RuntimeError):
    """An operating point or listing that can't give a start."""


@dataclass(frozen=True)
class Recipe:
    deck: str
    bench: str
    output: str
    vctl: str
    bands: tuple
    decide: tuple
    vctl_points: tuple = (0.35, 0.85)
    config: str = CONFIG
    drawn: tuple = ()


# Instances of drawn cells, whose extracted netlists are flat. signoff turns a probe's dots inside such an
# instance into underscores, which names no node for a device's own inner node (xvco.x117.1), and the
# extractor names unlabelled nets by their place (xvco.net_32_9_n43), so only named nets get nodesets.
DRAWN = ("xvco",)

# Each decide pair is a holding latch's outputs, the first held high, with CKP low at the operating point.
RING_BANDS = ("band0", "band1", "band2")
RING_VCTL_POINTS = (0, 0.35, 0.5, 0.6, 0.7, 0.85, 1.2)
CLOCK_LATCHES = (("ck2qp", "ck2qn"), ("xpd.l1p", "xpd.l1n"), ("q1p", "q1n"))

RECIPES = {
    "ring": Recipe(
        deck="benches/ring.sp", bench="ring", output="benches/start/ring_nodesets.sp", vctl="vctl_set",
        bands=RING_BANDS, vctl_points=RING_VCTL_POINTS,
        decide=CLOCK_LATCHES + (("xdemuxeven.a1p", "xdemuxeven.a1n"), ("xdemuxeven.b2p", "xdemuxeven.b2n"),
                                ("xdemuxodd.a1p", "xdemuxodd.a1n"), ("xdemuxodd.b2p", "xdemuxodd.b2n")),
        drawn=DRAWN),
    "ring_curve": Recipe(
        deck="benches/ring_curve.sp", bench="ring", output="benches/start/ring_curve_nodesets.sp",
        vctl="vctl_set", bands=RING_BANDS, vctl_points=RING_VCTL_POINTS, decide=CLOCK_LATCHES, drawn=DRAWN),
    "ring_alone": Recipe(
        deck="benches/ring_alone.sp", bench="ring_alone", output="benches/start/ring_alone_nodesets.sp",
        vctl="vctl_set", bands=RING_BANDS, vctl_points=RING_VCTL_POINTS, decide=(), config="signoff/ring.toml",
        drawn=DRAWN),
    "pdcp": Recipe(
        deck="benches/pdcp.sp", bench="pdcp", output="benches/start/pdcp_nodesets.sp", vctl="vctl",
        bands=(),
        decide=CLOCK_LATCHES + (("dea_p", "dea_n"), ("deb_p", "deb_n"), ("doa_p", "doa_n"), ("dob_p", "dob_n"))),
}


def log(message):
    print(f"start_points: {message}", flush=True)


def read_listing(path):
    """Node voltages at the first point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"operating point listing {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        variables = [lines[start + index].split() for index in range(count)]
        values_at = lines.index("Values:") + 1
        first = [lines[values_at].split()[1]] + [lines[values_at + index].strip() for index in range(1, count)]
        values = [float(value) for value in first]
    except (StopIteration, ValueError, IndexError) as error:
        raise StartError(f"{path} is not an ASCII raw file: {error}") from error
    if count < 2 or any(len(variable) < 3 for variable in variables):
        raise StartError(f"{path} has no node voltages")
    voltages = {}
    for (_, name, kind), value in zip(variables, values):
        if kind != "voltage" or not (name.startswith("v(") and name.endswith(")")):
            continue
        if not math.isfinite(value):
            raise StartError(f"{path}: {name} is {value}")
        voltages[name[2:-1].lower()] = value
    if not voltages:
        raise StartError(f"{path} has no node voltages")
    return voltages


def fixed_nodes(deck_lines):
    """Nodes that sources or .ic lines of the deck already hold."""
    nodes = set()
    depth = 0
    for line in logical_lines(deck_lines):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word[0] in "vb":
            nodes.update(name.lower() for name in line.split()[1:3])
        elif word == ".ic":
            nodes.update(name.lower() for name in re.findall(r"v\(([^)\s]+)\)", line, flags=re.IGNORECASE))
    nodes.discard("0")
    return nodes


def logical_lines(lines):
    joined = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def runs(recipe, vcc, vdd):
    """Parameter sets of the operating points, band and control runs first, supply runs last."""
    settings = []
    for band in recipe.bands or (None,):
        for vctl in recipe.vctl_points:
            values = {name: float(name == band) for name in recipe.bands}
            values.update({recipe.vctl: vctl, "vcc": vcc, "vdd": vdd})
            settings.append(values)
    base = dict(settings[base_run(recipe)])
    settings.append({**base, "vcc": vcc * (1 + SUPPLY_STEP)})
    settings.append({**base, "vdd": vdd * (1 + SUPPLY_STEP)})
    return settings


def base_run(recipe):
    """The run that the supply runs change: the last band, second control point."""
    return (max(len(recipe.bands), 1) - 1) * len(recipe.vctl_points) + 1


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def segments(recipe):
    """Parameters that split the control voltage into the segments between its points."""
    points = recipe.vctl_points
    return [f".param start_vctl{index + 1}={{min(max({recipe.vctl}, {low}), {high})-{low}}}"
            for index, (low, high) in enumerate(zip(points, points[1:]))]


def line_term(values, recipe):
    """Offset at the first control point plus a slope on each segment."""
    points = recipe.vctl_points
    text = number(values[0])
    for index, (low, high) in enumerate(zip(points, points[1:])):
        slope = (values[index + 1] - values[index]) / (high - low)
        if number(abs(slope)) != "0.0000":
            text += f"{'+' if slope >= 0 else '-'}{number(abs(slope))}*start_vctl{index + 1}"
    return text


def expression(node, points, recipe, vcc, vdd):
    """Nodeset value of one node from its voltage in each run (same order as runs())."""
    band_points = points[:-2]
    base, vcc_up, vdd_up = points[base_run(recipe)], points[-2], points[-1]
    follows_vcc = (vcc_up - base) / (vcc * SUPPLY_STEP)
    follows_vdd = (vdd_up - base) / (vdd * SUPPLY_STEP)
    supply = None
    if follows_vcc > 0.5 and follows_vcc >= follows_vdd:
        supply, level = "vcc", vcc
    elif follows_vdd > 0.5:
        supply, level = "vdd", vdd
    drops = [level - value for value in band_points] if supply else list(band_points)

    # steady, one curve in the control voltage, or a curve for each band
    size = len(recipe.vctl_points)
    curves = [drops[index:index + size] for index in range(0, len(drops), size)]
    if max(drops) - min(drops) < STEADY_V:
        body, grouped = number(drops[0]), False
    else:
        terms = [line_term(curve, recipe) for curve in curves]
        same = all(abs(value - first) < STEADY_V for curve in curves for value, first in zip(curve, curves[0]))
        if same or not recipe.bands:
            body = terms[0]
        else:
            body = "+".join(f"{band}*({term})" for band, term in zip(recipe.bands, terms) if term != "0.0000")
        grouped = True
    if supply is None:
        return body if not grouped else f"{{{body}}}"
    if not grouped and body.startswith("-"):
        return f"{{{supply}+{body[1:]}}}"
    return f"{{{supply}-({body})}}" if grouped else f"{{{supply}-{body}}}"


def nodeset_lines(listings, recipe, vcc, vdd, skip, per_line=5, keyword=".nodeset", only=None):
    """.nodeset lines from the listings of every run."""
    names = sorted(set.intersection(*(set(listing) for listing in listings)))
    names = [name for name in names if "#" not in name and name not in skip and (only is None or name in only)
             and not device_node(name, recipe)]
    if not names:
        raise StartError("the listings share no node")
    entries = [f"v({name})={expression(name, [listing[name] for listing in listings], recipe, vcc, vdd)}"
               for name in names]
    lines = []
    for index in range(0, len(entries), per_line):
        lead = keyword if index == 0 else "+"
        lines.append(" ".join([lead] + entries[index:index + per_line]))
    return lines


def device_node(name, recipe):
    """A device's inner node or an unlabelled net of a drawn cell's flat netlist."""
    return any(name.startswith(instance + ".") and (name.count(".") > 1 or name.startswith(instance + ".net_"))
               for instance in recipe.drawn)


def decided(listing, pairs):
    """The listing with each latch pair set to one state about its balanced level."""
    listing = dict(listing)
    for high, low in pairs:
        if high not in listing or low not in listing:
            raise StartError(f"latch outputs {high} and {low} are not in the listing")
        middle = (listing[high] + listing[low]) / 2
        listing[high], listing[low] = middle + LATCH_SWING / 2, middle - LATCH_SWING / 2
    return listing


def check_decided(listing, pairs):
    for high, low in pairs:
        if listing[high] - listing[low] < LATCH_SWING / 2:
            raise StartError(f"latch {high} {low} came out at {listing[high] - listing[low]:.3f} V, not decided")


def include_file(key, recipe, corner, lines):
    head = [f"* Generated by benches/start_points.py {key} from the {corner} operating point; do not edit"]
    return "\n".join(head + segments(recipe) + lines) + "\n"


def signoff_run(recipe, corner, folder):
    """Header lines, cells and start-up folder of a signoff sim run of the bench."""
    if folder is None:
        folder = ROOT / "build" / "start_points" / f"signoff-{recipe.bench}-{corner}"
        log(f"running signoff sim {recipe.bench} at {corner} for its header and cells (a few minutes)")
        command = ["signoff", "sim", recipe.config, recipe.bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(folder)]
        subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    folder = Path(folder).resolve()
    decks = sorted(path for path in (folder / "spec" / recipe.bench).glob(f"{corner}*/run.sp")
                   if "sample" not in path.parent.name)
    if not decks:
        raise StartError(f"{folder} holds no run of {recipe.bench} at {corner}")
    lines = decks[0].read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if re.match(r"^\.include\s+cells\.spice", line))
    except StopIteration as error:
        raise StartError(f"{decks[0]} has no cells include") from error
    header = lines[:end] + [f".include {decks[0].parent / 'cells.spice'}"]
    return header, folder / "spice"


def supply_levels(header):
    levels = {}
    for line in header:
        match = re.match(r"^\.param\s+(vcc|vdd)\s*=\s*([0-9.eE+-]+)\s*$", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
    if set(levels) != {"vcc", "vdd"}:
        raise StartError("the header sets no vcc or vdd")
    return levels["vcc"], levels["vdd"]


def deck_body(recipe):
    """Deck lines between the title and .control, with parents at absolute paths and no old start."""
    source = ROOT / recipe.deck
    lines = source.read_text().splitlines()
    output = (ROOT / recipe.output).resolve()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            break
        include = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if include:
            target = Path(include.group(1))
            found = [place.resolve() for place in (ROOT / target, source.parent / target) if place.exists()]
            if found and found[0] == output or target.name == output.name:
                continue
            if not found:
                raise StartError(f"{recipe.deck}: included file {target} not found")
            line = f".include {found[0]}"
        body.append(line)
    return body


def control(settings, folder):
    lines = [".control", "set filetype=ascii"]
    for index, values in enumerate(settings):
        lines += [f"alterparam {name} = {value:.6g}" for name, value in values.items()]
        lines += ["reset", "tran 1p 2p", f"write {folder / f'op_{index}.raw'}", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def solve(name, lines, folder, startup):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("op_*.raw"):
        old.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise StartError(f"ngspice {name} exited with {result.returncode}; see {folder / (name + '.log')}")
    return output


def write_start(key, corner, header, startup):
    recipe = RECIPES[key]
    vcc, vdd = supply_levels(header)
    settings = runs(recipe, vcc, vdd)
    body = deck_body(recipe)
    skip = fixed_nodes(body)
    name = Path(recipe.output).stem
    folder = ROOT / "build" / "start_points" / name

    # first pass, from the old nodesets where there are any, else by gmin stepping
    target = ROOT / recipe.output
    starts = [[".option noopiter"]]
    if target.exists():
        starts.insert(0, target.read_text().splitlines())
    for start in starts:
        log(f"{name}: first pass, {len(settings)} operating points{'' if len(start) > 1 else ' by gmin stepping'}")
        try:
            solve("first", header + body + start + control(settings, folder), folder, startup)
        except StartError as error:
            log(f"{name}: first pass failed: {error}")
            continue
        missing = [index for index in range(len(settings)) if not (folder / f"op_{index}.raw").exists()]
        if not missing:
            break
        log(f"{name}: first pass failed at {len(missing)} operating points")
    first = [decided(read_listing(folder / f"op_{index}.raw"), recipe.decide) for index in range(len(settings))]

    # second pass, each holding latch held in one state
    pairs = {node for pair in recipe.decide for node in pair}
    lines = nodeset_lines(first, recipe, vcc, vdd, skip | pairs)
    held = nodeset_lines(first, recipe, vcc, vdd, skip, keyword=".ic", only=pairs) if pairs else []
    log(f"{name}: second pass with {len(recipe.decide)} latches held")
    start = include_file(key, recipe, corner, lines).splitlines() + held
    solve("second", header + body + start + control(settings, folder), folder, startup)
    second = [read_listing(folder / f"op_{index}.raw") for index in range(len(settings))]

    # third pass, plain Newton steps from the second with nothing held
    lines = nodeset_lines(second, recipe, vcc, vdd, skip)
    log(f"{name}: third pass from {sum(line.count('v(') for line in lines)} nodesets by plain Newton steps")
    start = include_file(key, recipe, corner, lines).splitlines()
    output = solve("third", header + body + start + control(settings, folder), folder, startup)
    stepped = [line.strip() for line in output.splitlines() if "stepping" in line]
    if stepped:
        raise StartError(f"{name}: plain Newton steps did not converge ({stepped[0]}); see {folder / 'third.log'}")
    third = [read_listing(folder / f"op_{index}.raw") for index in range(len(settings))]
    for listing in third:
        check_decided(listing, recipe.decide)
    lines = nodeset_lines(third, recipe, vcc, vdd, skip)

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(include_file(key, recipe, corner, lines))
    log(f"{name}: wrote {recipe.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("benches", nargs="+", choices=sorted(RECIPES), metavar="BENCH",
                        help=f"one of {', '.join(sorted(RECIPES))}")
    parser.add_argument("--corner", default="tt", help="corner of the operating point (default tt)")
    parser.add_argument("--from", dest="source", type=Path,
                        help="--out folder of a signoff sim run of the bench at the corner, reused for its header")
    arguments = parser.parse_args(argv)
    try:
        # reuse one signoff run for every deck that takes its header from the same bench
        runs_by_bench = {}
        for key in arguments.benches:
            bench = (RECIPES[key].config, RECIPES[key].bench)
            if bench not in runs_by_bench:
                runs_by_bench[bench] = signoff_run(RECIPES[key], arguments.corner, arguments.source)
            write_start(key, arguments.corner, *runs_by_bench[bench])
    except StartError as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
