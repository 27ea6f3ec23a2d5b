#!/usr/bin/env python3
# Operating point start for the clock path benches

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bierate.toml"
CROSSED = "corners/crossed.toml"

# Each holding latch is set to this swing a side about its balanced level for the second pass.
LATCH_SWING = 0.25

# A node that moves by less than this over the runs gets one value.
STEADY_V = 1e-3

# The supply runs raise VCC and VDD by this fraction.
SUPPLY_STEP = 0.05

# One kit parameter from each corner library tells that library's sections apart, so these, the
# temperature and the supplies pick a corner's start in the deck.
SIGNATURE = (("cornerMOSlv.lib", "mos", "sg13g2_lv_nmos_ctl"), ("cornerRES.lib", "res", "rsh_rppd"),
             ("cornerCAP.lib", "cap", "cap_cpara"), ("cornerHBT.lib", "hbt", "vbic_is"))

DESCRIPTION = """\
Write the nodesets that start a bench's operating point at each corner.

For each corner of the bench's configuration (and of corners/crossed.toml where the bench runs
there), the first pass solves the deck's operating points from that corner's nodesets. A corner
without its own starts from the nearest corner's nodesets, moved node by node to one operating
point solved at this corner with the holding latches held. Where every run converges and every
holding latch keeps its state, that solution is the corner's start. Otherwise a second pass
holds each latch that came out balanced in one state by .ic, and the third starts from nodesets
on every node, with nothing held, and must keep every latch in its state. At the hot corners
ngspice falls back to dynamic gmin stepping even from a run's own solution, which the log notes.

Each corner's solution is written as .nodeset lines into one block of the bench's include
file, under .if conditions on the temperature, the supplies and the kit's corner parameters,
so the deck picks its corner's block. The deck must set start_temp from the temperature
(alterparam start_temp = $temp) before its first reset. Nodes that follow VCC or VDD are
written relative to that supply, and nodes that move with the band or the control voltage are
written as expressions of the deck's parameters, piecewise linear in the control voltage
between the points that the runs solve.

Run it again after any change to the circuits of the benches:

    python3 benches/start_points.py pdcp ring ring_curve ring_alone divpfd dcc -j 2    (or make start-points)

The header and cells come from a signoff sim run of the bench at tt, through the configuration
of its recipe, which the script starts in build/start_points/ (a few minutes), unless --from
names the --out folder of such a run. The other corners' headers differ from it in their kit
sections, temperature and supplies only.
"""


class StartError(RuntimeError):
    """An operating point or listing that can't give a start."""


class NoSolution(StartError):
    """A corner where no start gives every operating point."""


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
    crossed: bool = False
    cases: tuple = ()
    hold: tuple = ()
    free_hot: bool = False


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()

    @property
    def vcc(self):
        return dict(self.params)["vcc"]

    def section(self, kind):
        return {"mos": f"mos_{self.process}", "res": f"res_{self.res}", "cap": f"cap_{self.cap}",
                "hbt": f"hbt_{self.hbt}", "dio": f"dio_{self.process}"}[kind]


# Instances of drawn cells, whose extracted netlists are flat. signoff turns a probe's dots inside such an
# instance into underscores, which names no node for a device's own inner node (xvco.x117.1), and the
# extractor names unlabelled nets by their place (xvco.net_32_9_n43), so only named nets get nodesets.
DRAWN = ("xvco",)

# Each decide pair is a holding latch's outputs, the first held high, with CKP low at the operating point.
RING_BANDS = ("band0", "band1", "band2")
RING_VCTL_POINTS = (0, 0.35, 0.5, 0.6, 0.7, 0.85, 1.2)
CLOCK_LATCHES = (("ck2qp", "ck2qn"), ("xpd.l1p", "xpd.l1n"), ("q1p", "q1n"))
DEMUX_LATCHES = (("xdemuxeven.a1p", "xdemuxeven.a1n"), ("xdemuxeven.b2p", "xdemuxeven.b2n"),
                 ("xdemuxodd.a1p", "xdemuxodd.a1n"), ("xdemuxodd.b2p", "xdemuxodd.b2n"))

# Corners at 105 C, and the nodes that a recipe holds there by .ic through the operating point
# At 105 C ngspice falls back to gmin stepping in every operating point from any start, and in the ring
# deck the stepping failed in some runs at bias_gen's Q1, whose core also has a state without current.
# With Q1's node VB1 held at the corner's own level, which the band, the control voltage and VCC move
# by less than 0.1 mV, those runs converged.
HOT_CORNERS = ("ss_hot", "ff_hot_low", "ss_hot_fastrc")
BIAS_HOLD = ("xbias.vb1",)

# The divider bench's rates, each with an expression of its rate bits that is 1 at that rate and 0 at the others
DIVPFD_RATES = (
    ("(1-rate1-rate0)", (("rate1", 0), ("rate0", 0), ("fring", 0.972e9), ("rring", 3210))),
    ("rate0", (("rate1", 0), ("rate0", 1), ("fring", 1.62e9), ("rring", 1690))),
    ("rate1", (("rate1", 1), ("rate0", 0), ("fring", 3.24e9), ("rring", 610))),
)

# The corrector bench's held offsets, each with an expression of vos that is 1 at that offset and 0 at the other
DCC_OFFSETS = (
    ("(0.5+vos/0.06)", (("vos", 0.03),)),
    ("(0.5-vos/0.06)", (("vos", -0.03),)),
)

RECIPES = {
    "ring": Recipe(
        deck="benches/ring.sp", bench="ring", output="benches/start/ring_nodesets.sp", vctl="vctl_set",
        bands=RING_BANDS, vctl_points=RING_VCTL_POINTS,
        decide=CLOCK_LATCHES + DEMUX_LATCHES,
        drawn=DRAWN, crossed=True, hold=BIAS_HOLD),
    "ring_curve": Recipe(
        deck="benches/ring_curve.sp", bench="ring", output="benches/start/ring_curve_nodesets.sp",
        vctl="vctl_set", bands=RING_BANDS, vctl_points=RING_VCTL_POINTS, decide=CLOCK_LATCHES, drawn=DRAWN,
        crossed=True),
    "ring_alone": Recipe(
        deck="benches/ring_alone.sp", bench="ring_alone", output="benches/start/ring_alone_nodesets.sp",
        vctl="vctl_set", bands=RING_BANDS, vctl_points=RING_VCTL_POINTS, decide=(), config="signoff/ring.toml",
        drawn=DRAWN),
    "pdcp": Recipe(
        deck="benches/pdcp.sp", bench="pdcp", output="benches/start/pdcp_nodesets.sp", vctl="vctl",
        bands=(),
        decide=CLOCK_LATCHES + (("dea_p", "dea_n"), ("deb_p", "deb_n"), ("doa_p", "doa_n"), ("dob_p", "dob_n")),
        crossed=True),
    "dcc": Recipe(
        deck="benches/dcc.sp", bench="dcc", output="benches/start/dcc_nodesets.sp", vctl="", bands=(),
        decide=CLOCK_LATCHES + DEMUX_LATCHES,
        cases=DCC_OFFSETS, free_hot=True),
    "divpfd": Recipe(
        deck="benches/divpfd.sp", bench="divpfd", output="benches/start/divpfd_nodesets.sp", vctl="", bands=(),
        decide=(), crossed=True, cases=DIVPFD_RATES),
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
    settings = [{**dict(values), "vcc": vcc, "vdd": vdd} for _, values in recipe.cases]
    for band in () if recipe.cases else recipe.bands or (None,):
        for vctl in recipe.vctl_points:
            values = {name: float(name == band) for name in recipe.bands}
            values.update({recipe.vctl: vctl, "vcc": vcc, "vdd": vdd})
            settings.append(values)
    base = dict(settings[base_run(recipe)])
    settings.append({**base, "vcc": vcc * (1 + SUPPLY_STEP)})
    settings.append({**base, "vdd": vdd * (1 + SUPPLY_STEP)})
    return settings


def base_run(recipe):
    """The run that the supply runs change: the last case, or the last band's second control point."""
    if recipe.cases:
        return len(recipe.cases) - 1
    return (max(len(recipe.bands), 1) - 1) * len(recipe.vctl_points) + 1


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def segments(recipe):
    """Parameters that split the control voltage into the segments between its points."""
    points = () if recipe.cases else recipe.vctl_points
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

    # steady, one curve in the control voltage, or a curve or value for each band or case
    size = 1 if recipe.cases else len(recipe.vctl_points)
    selectors = [selector for selector, _ in recipe.cases] if recipe.cases else recipe.bands
    curves = [drops[index:index + size] for index in range(0, len(drops), size)]
    if max(drops) - min(drops) < STEADY_V:
        body, grouped = number(drops[0]), False
    else:
        terms = [number(curve[0]) if recipe.cases else line_term(curve, recipe) for curve in curves]
        same = all(abs(value - first) < STEADY_V for curve in curves for value, first in zip(curve, curves[0]))
        if same or not selectors:
            body = terms[0]
        else:
            body = "+".join(f"{selector}*({term})" for selector, term in zip(selectors, terms) if term != "0.0000")
        grouped = True
    if supply is None:
        return body if not grouped else f"{{{body}}}"
    if not grouped and body.startswith("-"):
        return f"{{{supply}+{body[1:]}}}"
    return f"{{{supply}-({body})}}" if grouped else f"{{{supply}-{body}}}"


def continued(entries, per_line=5, keyword=".nodeset"):
    """Lines of a card that starts with keyword and goes on with + lines, per_line entries a line."""
    return [" ".join([keyword if index == 0 else "+"] + entries[index:index + per_line])
            for index in range(0, len(entries), per_line)]


def nodeset_lines(listings, recipe, vcc, vdd, skip, per_line=5, keyword=".nodeset", only=None):
    """.nodeset lines from the listings of every run."""
    names = sorted(set.intersection(*(set(listing) for listing in listings)))
    names = [name for name in names if "#" not in name and name not in skip and (only is None or name in only)
             and not device_node(name, recipe)]
    if not names:
        raise StartError("the listings share no node")
    entries = [f"v({name})={expression(name, [listing[name] for listing in listings], recipe, vcc, vdd)}"
               for name in names]
    return continued(entries, per_line, keyword)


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


def config_corners(path):
    """Corners of a configuration and of the files it includes, in their order."""
    source = ROOT / path
    if not source.is_file():
        raise StartError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(source.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StartError(f"{path}: {error}") from error
    included = data.get("include", [])
    corners = []
    for name in [included] if isinstance(included, str) else included:
        corners += config_corners(name)
    for entry in data.get("corner", []):
        try:
            params = tuple(sorted((key, float(value)) for key, value in entry.get("params", {}).items()))
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                            hbt=entry.get("hbt", "typ"), params=params)
        except (KeyError, TypeError, ValueError) as error:
            raise StartError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}") from error
        if "vcc" not in dict(params):
            raise StartError(f"{path}: corner {corner.name} sets no vcc")
        corners.append(corner)
    return corners


def crossed_benches():
    data = tomllib.loads((ROOT / CROSSED).read_text())
    return {bench["name"] for bench in data.get("bench", [])}


def recipe_corners(recipe):
    """The configuration's corners, and the crossed corners where the bench or the lane runs there."""
    corners = config_corners(recipe.config)
    if recipe.crossed:
        corners += config_corners(CROSSED)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise StartError(f"corner names repeat in {recipe.config} and {CROSSED}")
    return corners


def corner_header(template, corner):
    """The tt header of a signoff run, turned to another corner's kit sections, temperature and supplies."""
    kinds = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos", "cornerRES.lib": "res", "cornerCAP.lib": "cap",
             "cornerHBT.lib": "hbt", "cornerDIO.lib": "dio"}
    params = dict(corner.params, vdd=corner.vdd)
    header, seen = [], set()
    for line in template:
        library = re.match(r"^\.lib\s+(\S+)\s+(\w+)\s*$", line, flags=re.IGNORECASE)
        param = re.match(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", line, flags=re.IGNORECASE)
        if library and Path(library.group(1)).name in kinds:
            kind = kinds[Path(library.group(1)).name]
            suffix = library.group(2)[library.group(2).find("_", 4):] if library.group(2).count("_") > 1 else ""
            line = f".lib {library.group(1)} {corner.section(kind)}{suffix}"
            seen.add(kind)
        elif re.match(r"^\.temp\s", line, flags=re.IGNORECASE):
            line = f".temp {corner.temp:g}"
            seen.add("temp")
        elif param and param.group(1).lower() in params:
            line = f".param {param.group(1).lower()}={params[param.group(1).lower()]:g}"
            seen.add(param.group(1).lower())
        header.append(line)
    missing = {"mos", "res", "cap", "hbt", "dio", "temp", *params} - seen
    if missing:
        raise StartError(f"the signoff header sets no {', '.join(sorted(missing))}")
    return header


def kit_value(header, library, section, name):
    """A .param of one section of a kit corner library that the header loads."""
    paths = [match.group(1) for line in header
             if (match := re.match(rf"^\.lib\s+(\S*{re.escape(library)})\s", line, flags=re.IGNORECASE))]
    if not paths or not Path(paths[0]).is_file():
        raise StartError(f"the header loads no {library}")
    inside = False
    for line in Path(paths[0]).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".lib":
            inside = len(words) > 1 and words[1].lower() == section.lower()
        elif words[:1] and words[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+-]+)\s*$", line, flags=re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise StartError(f"{paths[0]} has no {name} in section {section}")


def signature(header, corner):
    """Parameter values that tell the corner apart, as (name, value, tolerance) with the supplies."""
    values = [(name, kit_value(header, library, corner.section(kind), name), 1e-6)
              for library, kind, name in SIGNATURE]
    return [("start_temp", corner.temp, 0.5), ("vdd", corner.vdd, 1e-4), ("vcc", corner.vcc, 1e-4)] + values


def condition(terms):
    """The .if condition of a signature. The supply runs raise one supply by SUPPLY_STEP, so either level matches."""
    parts = []
    for name, value, tolerance in terms:
        test = f"abs({name}-({value:.6g}))<{tolerance:g}"
        if name in ("vdd", "vcc"):
            test = f"({test} || abs({name}-({value * (1 + SUPPLY_STEP):.6g}))<{tolerance:g})"
        parts.append(f"({test})")
    return " && ".join(parts)


def corner_file(key, recipe, corners, blocks):
    """One include file with each corner's nodesets under its .if, the first corner's also under .else."""
    head = [f"* Generated by benches/start_points.py {key} from the operating point at each corner; do not edit",
            "* The deck sets start_temp from the temperature before its first reset.",
            ".param start_temp=27"] + segments(recipe)
    body = []
    for index, (corner, terms) in enumerate(corners):
        keyword = ".if" if index == 0 else ".elseif"
        body += [f"* start {corner.name}", f"{keyword} ({condition(terms)})"] + blocks[corner.name]
    body += [f"* start {corners[0][0].name} for any other corner", ".else"] + blocks[corners[0][0].name] + [".endif"]
    return "\n".join(head + body) + "\n"


def read_blocks(text):
    """Each corner's nodeset and held lines from an include file, or an older file's one block under its corner."""
    blocks, name = {}, None
    lines = text.splitlines()
    first = re.match(r"^\* Generated by .* from the (\w+) operating point", lines[0]) if lines else None
    if first and first.group(1) != "operating":
        name = first.group(1)
    for line in lines:
        mark = re.match(r"^\* start (\w+)$", line)
        word = line.split()[0].lower() if line.split() else ""
        if mark:
            name = mark.group(1)
        elif word in (".else", ".endif"):
            name = None
        elif name is not None and (word in (".nodeset", ".ic") or (word.startswith("+") and name in blocks)):
            blocks.setdefault(name, []).append(line)
    return blocks


def nearest(corner, available):
    """The corner of those with nodesets that is closest in temperature, then process and supplies."""
    def distance(other):
        return (abs(other.temp - corner.temp) / 50 + (other.process != corner.process) + (other.hbt != corner.hbt)
                + abs(other.vdd - corner.vdd) * 5 + 0.3 * ((other.res != corner.res) + (other.cap != corner.cap)))
    return min(available, key=distance) if available else None


def signoff_run(recipe, corner, folder):
    """Header lines, cells and start-up folder of a signoff sim run of the bench."""
    # A deck whose start file is not written yet gets one without nodesets, so that it runs.
    target = ROOT / recipe.output
    if not target.exists():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(["* Generated by benches/start_points.py without nodesets; do not edit",
                                     ".param start_temp=27"] + segments(recipe)) + "\n")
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


def entries(lines):
    """Node and value text of each entry of .nodeset lines."""
    text = " ".join(re.sub(r"^(\.nodeset|\+)", "", line.strip()) for line in lines)
    return re.findall(r"v\(([^)\s]+)\)=(\{[^{}]*\}|[^\s{}]+)", text)


def evaluate(value, recipe, values):
    """A nodeset value as the deck computes it for one run's parameters."""
    names = dict(values)
    if not recipe.cases:
        points = recipe.vctl_points
        for index, (low, high) in enumerate(zip(points, points[1:])):
            names[f"start_vctl{index + 1}"] = min(max(values[recipe.vctl], low), high) - low
    text = value[1:-1] if value.startswith("{") else value
    try:
        return float(eval(text, {"__builtins__": {"min": min, "max": max}}, names))
    except Exception as error:
        raise StartError(f"nodeset value {value} can't be evaluated: {error}") from error


def shifted(lines, recipe, values, listing, per_line=5):
    """Nodeset lines moved node by node to a listing solved at one run of another corner."""
    moved = []
    for name, value in entries(lines):
        if name in listing:
            offset = listing[name] - evaluate(value, recipe, values)
            if number(abs(offset)) != "0.0000":
                inner = value[1:-1] if value.startswith("{") else value
                value = f"{{{inner}{'+' if offset >= 0 else '-'}{number(abs(offset))}}}"
        moved.append(f"v({name})={value}")
    if not moved:
        raise StartError("the nodesets hold no entry")
    return continued(moved, per_line)


def stepped(output):
    return [line.strip() for line in output.splitlines() if "stepping" in line]


def corner_start(key, recipe, corner, header, startup, start):
    """Nodeset lines of one corner, from a start of a nearby corner's nodeset lines (or None)."""
    vcc, vdd = supply_levels(header)
    settings = runs(recipe, vcc, vdd)
    body = deck_body(recipe)
    skip = fixed_nodes(body)
    name = f"{Path(recipe.output).stem} {corner.name}"
    folder = ROOT / "build" / "start_points" / Path(recipe.output).stem / corner.name

    # Another corner's nodesets are moved by the difference between the two corners at one run, which
    # is solved once here by any means, so that the other runs converge by plain Newton steps.
    # The holding latches are held there as the other corner has them, because gmin stepping leaves them
    # balanced.
    if start and start[0] != corner.name:
        base = settings[base_run(recipe)]
        log(f"{name}: one operating point from the {start[0]} nodesets")
        try:
            values = dict(entries(start[1]))
            pairs = [node for pair in recipe.decide for node in pair if node in values]
            held = [".ic " + " ".join(f"v({node})={number(evaluate(values[node], recipe, base))}" for node in pairs)]
            solve("base", header + body + include_file(key, recipe, corner.name, start[1]).splitlines()
                  + (held if pairs else []) + control([base], folder), folder, startup)
            start = (f"moved {start[0]}", shifted(start[1], recipe, base, read_listing(folder / "op_0.raw")))
        except StartError as error:
            log(f"{name}: the {start[0]} nodesets stay as they are: {error}")

    # first pass, from the nearby nodesets where there are any, else by gmin stepping
    starts = [[".option noopiter"]]
    if start:
        starts.insert(0, include_file(key, recipe, corner.name, start[1]).splitlines())
    first = None
    while starts:
        lines = starts.pop(0)
        origin = f"from the {start[0]} nodesets" if len(lines) > 1 else "by gmin stepping"
        log(f"{name}: first pass, {len(settings)} operating points {origin}")
        try:
            output = solve("first", header + body + lines + control(settings, folder), folder, startup)
        except StartError as error:
            log(f"{name}: first pass failed: {error}")
            continue
        found = {index: read_listing(folder / f"op_{index}.raw") for index in range(len(settings))
                 if (folder / f"op_{index}.raw").exists()}
        if len(found) < len(settings):
            log(f"{name}: first pass failed at {len(settings) - len(found)} operating points")

            # Without the supply runs the nodes are written as fixed levels, which still start the others.
            supply_runs = {len(settings) - 2, len(settings) - 1}
            base = base_run(recipe)
            if base in found and set(range(len(settings))) - set(found) <= supply_runs:
                log(f"{name}: the supply runs failed, so no node follows a supply")
                first = [found.get(index, found[base]) for index in range(len(settings))]
                break

            # Start the runs that failed from the nearest run that converged, once.
            if found and len(lines) > 1 and not start[0].startswith("filled"):
                filled = [found.get(index) or found[min(found, key=lambda other: abs(other - index))]
                          for index in range(len(settings))]
                start = (f"filled {start[0]}", nodeset_lines(filled, recipe, vcc, vdd, skip))
                starts.insert(0, include_file(key, recipe, corner.name, start[1]).splitlines())
            continue
        first = [found[index] for index in range(len(settings))]
        break
    if first is None:
        raise NoSolution(f"{name}: no operating point from any start; see {folder}")

    # A start that converges by plain Newton steps with every latch in its state is already this corner's.
    try:
        for listing in first:
            check_decided(listing, recipe.decide)
        latched = True
    except StartError as error:
        log(f"{name}: {error}")
        latched = False
    if latched:
        how = "plain Newton steps" if not stepped(output) else "gmin stepping in some runs"
        log(f"{name}: {how} converged with every latch in its state")
        return nodeset_lines(first, recipe, vcc, vdd, skip)

    # second pass, each holding latch held in one state, where the first left one balanced
    second = first
    if not latched:
        first = [decided(listing, recipe.decide) for listing in first]
        pairs = {node for pair in recipe.decide for node in pair}
        lines = nodeset_lines(first, recipe, vcc, vdd, skip | pairs)
        held = nodeset_lines(first, recipe, vcc, vdd, skip, keyword=".ic", only=pairs)
        log(f"{name}: second pass with {len(recipe.decide)} latches held")
        lines = include_file(key, recipe, corner.name, lines).splitlines() + held
        solve("second", header + body + lines + control(settings, folder), folder, startup)
        second = [read_listing(folder / f"op_{index}.raw") for index in range(len(settings))]

    # third pass, plain Newton steps from the second with nothing held
    lines = nodeset_lines(second, recipe, vcc, vdd, skip)
    log(f"{name}: third pass from {sum(line.count('v(') for line in lines)} nodesets by plain Newton steps")
    lines = include_file(key, recipe, corner.name, lines).splitlines()
    output = solve("third", header + body + lines + control(settings, folder), folder, startup)
    if stepped(output):
        log(f"{name}: gmin stepping in some runs of the third pass; see {folder / 'third.log'}")
    third = [read_listing(folder / f"op_{index}.raw") for index in range(len(settings))]
    for listing in third:
        check_decided(listing, recipe.decide)
    return nodeset_lines(third, recipe, vcc, vdd, skip)


def held_start(key, recipe, corner, header, startup, start, guess=None):
    """A nearby corner's nodesets with the held nodes at this corner's level, from one operating point.

    Where that operating point fails, it is solved with the held nodes at another hot corner's level
    (guess, an .ic line), and then again with nothing held, from a nodeset on every node of that solution.
    """
    if not start:
        raise StartError(f"{corner.name}: no nearby nodesets to start from")
    vcc, vdd = supply_levels(header)
    base = runs(recipe, vcc, vdd)[base_run(recipe)]
    name = f"{Path(recipe.output).stem} {corner.name}"
    folder = ROOT / "build" / "start_points" / Path(recipe.output).stem / corner.name
    body = deck_body(recipe)

    def solved(step, lines, held=()):
        solve(step, header + body + include_file(key, recipe, corner.name, lines).splitlines() + list(held)
              + control([base], folder), folder, startup)
        return read_listing(folder / "op_0.raw")

    # solve the base run from the nearby nodesets, by whatever stepping ngspice needs
    log(f"{name}: one operating point from the {start[0]} nodesets for {', '.join(recipe.hold)}")
    try:
        listing = solved("held", start[1])
    except StartError as error:
        if not guess:
            raise
        log(f"{name}: {error}; again with {guess[4:]} held, then free from that solution")
        first = solved("held_guess", start[1], [guess])
        skip = fixed_nodes(body) | set(recipe.hold)
        every = [f"v({node})={number(value)}" for node, value in sorted(first.items())
                 if "#" not in node and node not in skip and not device_node(node, recipe)]
        listing = solved("held_free", continued(every))
    missing = [node for node in recipe.hold if node not in listing]
    if missing:
        raise StartError(f"{name}: no {', '.join(missing)} in the operating point")

    # keep the nearby nodesets of every other node, and hold these
    kept = [f"v({node})={value}" for node, value in entries(start[1]) if node not in recipe.hold]
    lines = continued(kept)
    held = ".ic " + " ".join(f"v({node})={number(listing[node])}" for node in recipe.hold)
    log(f"{name}: {held[4:]}")
    return lines + [held]


def write_start(key, corners, template, startup):
    """Solve every corner in turn, each from the nearest corner solved so far or from the old file, and write the file."""
    recipe = RECIPES[key]
    target = ROOT / recipe.output
    old = read_blocks(target.read_text()) if target.exists() else {}
    known = {corner.name: corner for corner in recipe_corners(recipe)}
    blocks, failed, signatures = {}, [], []
    for corner in corners:
        header = corner_header(template, corner)
        signatures.append((corner, signature(header, corner)))
        if corner.name in old:
            start = (corner.name, old[corner.name])
        else:
            near = nearest(corner, [known[name] for name in list(blocks) + list(old) if name in known])
            start = (near.name, blocks.get(near.name) or old[near.name]) if near else None
        try:
            # Leave a deck whose hot operating points step quicker from no start than from any nodesets
            if recipe.free_hot and corner.name in HOT_CORNERS:
                log(f"{Path(recipe.output).stem} {corner.name}: no nodesets, gmin stepping from none")
                blocks[corner.name] = []
            elif recipe.hold and corner.name in HOT_CORNERS:
                # start from the set that the deck takes for a corner without its own, the first corner's
                first = next((name for name in known if name in {**old, **blocks} and name not in HOT_CORNERS), None)
                start = (first, blocks.get(first) or old[first]) if first else None
                guesses = [line for other in HOT_CORNERS if other != corner.name
                           for line in blocks.get(other) or old.get(other) or [] if line.startswith(".ic")]
                blocks[corner.name] = held_start(key, recipe, corner, header, startup, start,
                                                 guesses[0] if guesses else None)
            else:
                blocks[corner.name] = corner_start(key, recipe, corner, header, startup, start)
        except StartError as error:
            log(f"failed: {error}")
            failed.append(corner.name)

            # A corner where some operating point fails from every start gets no nodesets rather than
            # another corner's. One whose latches come out balanced keeps the tt set under .else.
            if isinstance(error, NoSolution) and corner.name not in old:
                blocks[corner.name] = []

        # write after each corner, the others keeping their old nodesets, in the configurations' order
        merged = {**old, **blocks}
        kept = [corner for corner in known.values() if corner.name in merged]
        terms = dict((corner.name, terms) for corner, terms in signatures)
        for other in kept:
            if other.name not in terms:
                terms[other.name] = signature(corner_header(template, other), other)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(corner_file(key, recipe, [(other, terms[other.name]) for other in kept], merged))
        log(f"{key}: wrote {recipe.output} for {', '.join(other.name for other in kept)}")
    if failed:
        raise StartError(f"{key}: no start at {', '.join(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("benches", nargs="+", choices=sorted(RECIPES), metavar="BENCH",
                        help=f"one of {', '.join(sorted(RECIPES))}")
    parser.add_argument("--corner", action="append",
                        help="solve only this corner (repeatable, solved in the order given); the others keep their nodesets")
    parser.add_argument("--from", dest="source", type=Path,
                        help="--out folder of a signoff sim run of the bench at tt, reused for its header")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="benches solved at once (default 1)")
    arguments = parser.parse_args(argv)
    try:
        # reuse one signoff run for every deck that takes its header from the same bench
        runs_by_bench, work = {}, []
        for key in arguments.benches:
            recipe = RECIPES[key]
            corners = recipe_corners(recipe)
            if arguments.corner:
                unknown = set(arguments.corner) - {corner.name for corner in corners}
                if unknown:
                    raise StartError(f"{key} does not run at {', '.join(sorted(unknown))}")
                corners = [next(corner for corner in corners if corner.name == name) for name in arguments.corner]
            bench = (recipe.config, recipe.bench)
            if bench not in runs_by_bench:
                runs_by_bench[bench] = signoff_run(recipe, "tt", arguments.source)
            work.append((key, corners, *runs_by_bench[bench]))
        with ThreadPoolExecutor(max_workers=max(arguments.jobs, 1)) as pool:
            results = [pool.submit(write_start, *item) for item in work]
        errors = [result.exception() for result in results if result.exception()]
    except StartError as error:
        errors = [error]
    for error in errors:
        log(f"failed: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
