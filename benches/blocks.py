# Blocks bench and lane model

import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lanelib.spicelog import trouble_lines

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "bierate_model"
LOCK_RUN = ROOT / "build" / "logic" / "lock_run"
RATES = ("r162", "r270", "r540")
BIT_RATES = {"r162": 1.62, "r270": 2.7, "r540": 5.4}
LOGIC_REGISTERS = ROOT / "rtl" / "rx_regs.sv"

# Frequency grid of the front end's AC run
AC_POINTS = 4000
AC_START = 10e6
AC_STOP = 40e9

# Open-circuit differential drive at the ends of the DC sweep, 1.5 times the bench transmitter's
DC_DRIVE = 1.2

# Hierarchy above the listed leaf cells, and the channel
PARENTS = ["circuits/pd_hogge.sp", "channel/channel.sp"]

# Block decks, each run here with the corner's header and cells
# The ring's curves come from a deck of their own, which runs only the points the model reads and
# leaves out the demultiplexers, so it costs about a third of the ring bench.
RING_DECK = "benches/ring_curve.sp"
RING_MAY_FAIL = ("ta", "tb", "r1", "r2", "f1")
PDCP_DECK = "benches/pdcp.sp"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BlocksError(RuntimeError):
    """A block simulation or model run that failed."""


def log(message):
    print(f"blocks: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlocksError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def may_fail(deck):
    """Measures that the sign-off configuration lets the bench of this deck fail."""
    configuration = tomllib.loads((ROOT / "signoff" / "bierate.toml").read_text())
    for bench in configuration.get("bench", []):
        if bench.get("deck") == deck:
            return tuple(bench.get("may_fail", ()))
    return ()


def run_ngspice(folder, name, text, allowed=()):
    """Run one deck in its own folder; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    started = child_cpu()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlocksError(f"ngspice {name} exited with {result.returncode}; see {folder / (name + '.log')}")
    # A measure that the bench's own configuration lets fail is not an error here either
    excused = re.compile(rf"^Error: measure\s+({'|'.join(map(re.escape, allowed))})\s") if allowed else None
    bad = trouble_lines(output, excused)
    if bad:
        raise BlocksError(f"ngspice {name}: {bad[0].strip()}")
    log(f"{name} took {child_cpu() - started:.1f} CPU s")
    return output


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def own_deck(env, title, body):
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {ROOT / path}" for path in PARENTS], body, ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(env, path, params=None):
    """Another bench's deck with the corner's header and cells, as signoff would run it."""
    source = ROOT / path
    if not source.exists():
        raise BlocksError(f"{path} is not written yet, so its block figures are not measured")
    lines = source.read_text().splitlines()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist, flags=re.MULTILINE | re.IGNORECASE))
    params = dict(params or {})

    # Set a parameter that the deck defines on its own .param line, and add the others in front
    owned = set()
    for index, line in enumerate(lines):
        if re.match(r"^\s*\.param\s", line, flags=re.IGNORECASE):
            for name, value in params.items():
                line, count = re.subn(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s]+", f"{name}={value}", line)
                if count:
                    owned.add(name)
            lines[index] = line
    body = [f".param {name}={value}" for name, value in params.items() if name not in owned]
    for line in lines[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if include:
            target = Path(include.group(1))
            if target.stem in cells:
                continue
            if not target.is_absolute():
                # Decks name parents from the project's root or from their own folder
                found = [place for place in (ROOT / target, source.parent / target) if place.exists()]
                if not found:
                    raise BlocksError(f"{path}: included file {target} not found")
                line = f".include {found[0].resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *body]) + "\n"


def read_table(path, columns):
    """Numbers of a wrdata file with its header line, checked for shape and values."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        values = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise BlocksError(f"{path}: unreadable ({error})") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != columns:
        raise BlocksError(f"{path}: expected rows of {columns} numbers")
    if not np.all(np.isfinite(values)):
        raise BlocksError(f"{path}: holds a value that is not finite")
    return values


FRONT_END = """
* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* bench transmitter, DC-coupled about VTERM for the sweep
ETX txn_source vterm txp_source vterm -1
VTX txp_source vterm dc 0 ac 0.5
RTXP txp_source txp 50
RTXN txn_source txn 50

* channel, pads and bias
Xchannel txp txn padp padn channel
Xpad padp padn inp inn vterm vcc 0 rx_pad
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
ILS vcc vccl 50u

* load spare bias outputs with a block's bias diode
.subckt bias_load pin VSS
XM pin pin VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
XL3 ib3 0 bias_load
XL4 ib4 0 bias_load
XL5 ib5 0 bias_load
XL6 ib6 0 bias_load
XL7 ib7 0 bias_load
XL8 ib8 0 bias_load
XL9 ib9 0 bias_load
XL10 ib10 0 bias_load
XL11 ib11 0 bias_load
XL12 ib12 0 bias_load
XL13 ib13 0 bias_load
XL14 ib14 0 bias_load
XL15 ib15 0 bias_load

* equaliser into the detector, clock held
Xctle1 inp inn eq1p eq1n ib0 vcc vdd 0 ctle
Xctle2 eq1p eq1n dp dn ib1 vcc vdd 0 ctle
VCKP ckp_drive 0 {vcc}
RCKP ckp_drive ckp 50
VCKN ckn_drive 0 {vcc-0.25}
RCKN ckn_drive ckn 50
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge
CQ0P q0p 0 10f
CQ0N q0n 0 10f
CQ1P q1p 0 10f
CQ1N q1n 0 10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
ac lin %(points)d %(start)g %(stop)g
let pad = v(padp) - v(padn)
let eq1 = v(eq1p) - v(eq1n)
let det = v(dp) - v(dn)
wrdata front_ac.txt pad eq1 det
dc VTX -%(drive)g %(drive)g 0.01
let eq1 = v(eq1p) - v(eq1n)
let det = v(dp) - v(dn)
wrdata front_dc.txt eq1 det
quit
.endc
"""


def fit_stage(frequency, response, top=20e9):
    """Gain, zero, pole and load pole of a degenerated stage, fitted to its response below top."""
    frequency = np.asarray(frequency)
    response = np.asarray(response)
    chosen = frequency < top
    if chosen.sum() < 8 or np.any(np.abs(response[chosen]) == 0):
        raise BlocksError("equaliser: too few points or a zero response to fit")
    s = 1j * frequency[chosen]

    def model(parameters):
        gain, zero, pole, load = parameters[0], *np.exp(parameters[1:])
        return gain * (1 + s / zero) / ((1 + s / pole) * (1 + s / load))

    def residual(parameters):
        error = (model(parameters) - response[chosen]) / np.abs(response[chosen])
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [response[0].real, np.log(0.7e9), np.log(2.5e9), np.log(10e9)])
    error = float(np.max(np.abs(residual(fit.x))))
    gain, zero, pole, load = fit.x[0], *np.exp(fit.x[1:])
    if not fit.success or error > 0.08 or not (gain > 0 and pole > zero):
        raise BlocksError(f"equaliser: the stage form misses the simulated response by {100 * error:.1f}%")
    return float(gain), float(zero), float(pole), float(load), error


def front_end(env, folder):
    """Pad and equaliser responses, each stage's fitted form and the swing limits."""
    body = FRONT_END % {"points": AC_POINTS, "start": AC_START, "stop": AC_STOP, "drive": DC_DRIVE / 2}
    run_ngspice(folder, "front", own_deck(env, "bierate blocks, channel, pads and equaliser", body))
    ac = read_table(folder / "front_ac.txt", 7)
    pad = ac[:, 1] + 1j * ac[:, 2]
    eq1 = ac[:, 3] + 1j * ac[:, 4]
    det = ac[:, 5] + 1j * ac[:, 6]
    if np.any(np.abs(pad) == 0) or np.any(np.abs(eq1) == 0):
        raise BlocksError("front end: a response is exactly zero, so the stage ratios are undefined")
    dc = read_table(folder / "front_dc.txt", 3)
    values = {"ac_freq_hz": ac[:, 0], "pad_re": pad.real, "pad_im": pad.imag}

    # Fit each stage and take its limit from the ends of the sweep, where it is switched
    for index, (name, column, limit_key, stage) in enumerate(
            [("ctle1", 1, "ctle1_limit_mv", eq1 / pad), ("ctle2", 2, "ctle_limit_mv", det / eq1)]):
        limit = 0.5 * (dc[-1, column] - dc[0, column])
        slope_end = abs(dc[-1, column] - dc[-6, column]) / abs(dc[-1, 0] - dc[-6, 0])
        small = abs(eq1[0] if index == 0 else det[0])
        if not limit > 0:
            raise BlocksError(f"front end: {name}'s output does not follow the drive ({limit * 1e3:.1f} mV)")
        if slope_end > 0.05 * small:
            raise BlocksError(f"front end: {name}'s output still rises at the end of the DC sweep, so it is not limited")
        gain, zero, pole, load, error = fit_stage(ac[:, 0], stage)
        values.update({f"{name}_re": stage.real, f"{name}_im": stage.imag, limit_key: [limit * 1e3],
                       f"{name}_gain": [gain], f"{name}_zero_hz": [zero], f"{name}_pole_hz": [pole],
                       f"{name}_load_hz": [load]})
        log(f"front end: {name} gain {gain:.3f}, zero {zero / 1e9:.3f} GHz, pole {pole / 1e9:.3f} GHz, "
            f"load {load / 1e9:.2f} GHz (fit within {100 * error:.1f}% below 20 GHz), limit {limit * 1e3:.0f} mV")
    return values


FILTER = """
* filter driven at VCTL, reset off
VDD vdd 0 {vdd}
VRST rst 0 0
VCTL vctl 0 dc 0.6 ac 1
Xfilter vctl rst vdd 0 loop_filter

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
ac dec 20 1e4 1e9
let y = -i(vctl)
wrdata filter_ac.txt y
quit
.endc
"""


def fit_filter(frequency, admittance):
    """R, C1 and C2 of a series R-C1 with C2 across it, fitted to the admittance."""
    omega = 2 * np.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    if omega.size < 4 or np.any(omega <= 0) or np.any(np.abs(admittance) == 0):
        raise BlocksError("filter: too few points or a zero admittance to fit")

    def model(parameters):
        r, c1, c2 = np.exp(parameters)
        s = 1j * omega
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(parameters):
        error = (model(parameters) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    # Start from the lowest and highest frequency's capacitance and the loss peak
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    peak = int(np.argmax(admittance.real))
    r = 1.0 / max(admittance[peak].real, 1e-12)
    if not (total > c2 > 0 and r > 0):
        raise BlocksError(f"filter: the admittance does not look like R and C1 beside C2 (C {total:.3g} F, C2 {c2:.3g} F)")
    fit = least_squares(residual, np.log([r, total - c2, c2]))
    error = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or error > 0.05:
        raise BlocksError(f"filter: the fit misses the simulated admittance by {100 * error:.1f}%")
    r, c1, c2 = (float(value) for value in np.exp(fit.x))
    return r, c1, c2, error


def loop_filter(env, folder):
    run_ngspice(folder, "filter", own_deck(env, "bierate blocks, loop filter", FILTER))
    ac = read_table(folder / "filter_ac.txt", 3)
    r, c1, c2, error = fit_filter(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    log(f"loop filter: R {r:.0f} ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, fit within {100 * error:.2f}%")
    return {"filter_r_ohm": [r], "filter_c1_f": [c1], "filter_c2_f": [c2]}


PUMP_CODES = """
* supplies and bias
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen

* code lines through the logic's output resistance
.param code2=0 code1=0 code0=0
VCODE2 code2_drive 0 {code2*vdd}
RCODE2 code2_drive code2 1k
VCODE1 code1_drive 0 {code1*vdd}
RCODE1 code1_drive code1 1k
VCODE0 code0_drive 0 {code0*vdd}
RCODE0 code0_drive code0 1k
VON on_drive 0 {vdd}
RON on_drive on 1k

* X low and Y high through the detector's output followers, so the pump sinks I
VXHP xhp_src 0 {vcc-0.25}
RXHP xhp_src xhip 287
VXHN xhn_src 0 {vcc}
RXHN xhn_src xhin 287
VYHP yhp_src 0 {vcc}
RYHP yhp_src yhip 287
VYHN yhn_src 0 {vcc-0.25}
RYHN yhn_src yhin 287
XQXHP vcc xhip xhp 0 npn13G2 Nx=1
XQXHN vcc xhin xhn 0 npn13G2 Nx=1
XQYHP vcc yhip yhp 0 npn13G2 Nx=1
XQYHN vcc yhin yhn 0 npn13G2 Nx=1
XRXHP xhp sxhp 0 rppd w=0.5u l=15.5u b=0 m=2
XRXHN xhn sxhn 0 rppd w=0.5u l=15.5u b=0 m=2
XRYHP yhp syhp 0 rppd w=0.5u l=15.5u b=0 m=2
XRYHN yhn syhn 0 rppd w=0.5u l=15.5u b=0 m=2
XMFD ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XMXHP sxhp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMXHN sxhn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYHP syhp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYHN syhn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2

* pump with its output held at mid range
XCODE xhp xhn yhp yhn on code2 code1 code0 ib1 hold vcc vdd 0 cp_hogge
VHOLD hold 0 0.6

.control
let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  set code_s = "$&code"
  reset
  op
  let current = -i(vhold) * 1e6
  echo "icp_ua_code$code_s = $&current"
  let code = $code_s + 1
end
quit
.endc
"""


def pump(env, folder):
    """Phase pump reference current at each code, held as the pump bench holds it."""
    figures = printed_figures(run_ngspice(folder, "pump", own_deck(env, "bierate blocks, phase pump codes", PUMP_CODES)))
    names = [f"icp_ua_code{code}" for code in range(8)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlocksError(f"pump: no {', '.join(missing)}")
    currents = [figures[name] for name in names]
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise BlocksError(f"pump: bad currents {currents}")
    log(f"pump: I from {currents[0]:.3f} to {currents[-1]:.3f} uA over codes 0 to 7")
    return {"icp_ua": currents}


def frequency_pump(env, folder):
    """Up and down currents of cp_pfd with VCTL held at mid range; their mean is ifreq."""
    body = """
VDD vdd 0 {vdd}
VCC vcc 0 {vcc}
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
ILS vcc vccl 50u
.subckt bias_load pin VSS
XM pin pin VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
""" + "\n".join(f"XL{index} ib{index} 0 bias_load" for index in range(16) if index != 4) + """
VEN en 0 {vdd}
VUP up 0 {vdd}
VDN dn 0 0
VCTL vctl 0 0.6
Xcpf up dn en ib4 vctl vdd 0 cp_pfd

.control
op
let up_ua = i(vctl) * 1e6
set up_s = "$&up_ua"
alter VUP dc = 0
alter VDN dc = {vdd}
op
let down_ua = -i(vctl) * 1e6
echo "ifreq_up_ua = $up_s"
echo "ifreq_down_ua = $&down_ua"
quit
.endc
""".replace("{vdd}", env["SIGNOFF_VDD"])
    figures = printed_figures(run_ngspice(folder, "pfd_pump", own_deck(env, "bierate blocks, frequency pump", body)))
    up, down = figures.get("ifreq_up_ua"), figures.get("ifreq_down_ua")
    if up is None or down is None or not (up > 0 and down > 0):
        raise BlocksError(f"frequency pump: bad currents up {up} and down {down} uA")
    log(f"frequency pump: up {up:.1f} uA, down {down:.1f} uA")
    return {"ifreq_ua": [0.5 * (up + down)]}


def deck_bands(text, variable, bands, what):
    """The curve deck with its list of bands in variable set to bands."""
    line = f"set {variable} = ( 0 1 2 )"
    if text.count(line) != 1:
        raise BlocksError(f"{RING_DECK}: no single '{line}' line to choose the bands {what}")
    if not bands or any(band not in range(len(RATES)) for band in bands):
        raise BlocksError(f"bad bands {bands!r} {what}")
    return text.replace(line, f"set {variable} = ( {' '.join(str(band) for band in sorted(set(bands)))} )")


def preset_bands_deck(text, bands):
    """The curve deck with runs near the preset in the given bands only."""
    return deck_bands(text, "presetbands", bands, "near the preset")


def curve_bands_deck(text, bands):
    """The curve deck with runs in the given bands only; the top band must be one of them."""
    top = RATES.index("r540")
    if top not in bands:
        raise BlocksError(f"bad bands {bands!r} for the curves: band {top} gives the duty and times the others")
    return deck_bands(text, "curvebands", bands, "for the curves")


def ring(env, folder, preset_bands=(0, 1, 2), curve_bands=(0, 1, 2)):
    """Ring frequency against VCTL in each band of curve_bands, the top band's preset and the clock's duty at the
    detector.

    Bands left out of preset_bands are measured at their two ends only, and bands left out of curve_bands not at
    all, so their curves are missing from the values.
    """
    if not set(preset_bands) <= set(curve_bands):
        raise BlocksError(f"bands {sorted(preset_bands)} near the preset are not all among the curves' "
                          f"{sorted(curve_bands)}")
    text = bench_deck(env, RING_DECK)

    # Clear old curve files, so each file read comes from this run
    for rate in RATES:
        (folder / f"ring_curve_{rate}.txt").unlink(missing_ok=True)
    if tuple(curve_bands) != (0, 1, 2):
        text = curve_bands_deck(text, curve_bands)
    if tuple(preset_bands) != (0, 1, 2):
        text = preset_bands_deck(text, preset_bands)
    output = run_ngspice(folder, "ring", text, RING_MAY_FAIL)
    values = {}
    for rate in RATES:
        path = folder / f"ring_curve_{rate}.txt"
        if RATES.index(rate) not in curve_bands:
            if path.exists():
                raise BlocksError(f"ring: {RING_DECK} wrote {path.name}, a band it was not to measure")
            continue
        if not path.exists():
            raise BlocksError(f"ring: {RING_DECK} wrote no {path.name}")
        table = read_table(path, 2)
        order = np.argsort(table[:, 0])
        values[f"ring_{rate}_vctl_v"] = table[order, 0]
        values[f"ring_{rate}_hz"] = table[order, 1]
        log(f"ring: {rate} from {table[order[0], 1] / 1e9:.3f} to {table[order[-1], 1] / 1e9:.3f} GHz "
            f"over {table[order[0], 0]:.2f} to {table[order[-1], 0]:.2f} V")
    figures = printed_figures(output)
    for name in ("duty_pct", "vctl_preset_r540_v"):
        if name not in figures:
            raise BlocksError(f"ring: {RING_DECK} printed no {name}")
    values["duty_pct"] = [figures["duty_pct"]]
    log(f"ring: duty {figures['duty_pct']:.2f}%, top band's preset {figures['vctl_preset_r540_v']:.4f} V")
    return values, figures["vctl_preset_r540_v"]


def pdcp_conditions(path):
    """Transitions per bit of the detector bench's pattern; the deck must set its pump code and bit rate on .param
    lines."""
    text = (ROOT / path).read_text()
    code = re.search(r"^\.param\s+icp2=([01])\s+icp1=([01])\s+icp0=([01])\s*$", text, flags=re.MULTILINE)
    rate = re.search(r"^\.param\s+rate=[0-9.]+\s", text, flags=re.MULTILINE)
    pattern = re.search(r"pattern is PRBS\d+ \(([01]+)\) at the bit rate", text)
    if not code or not rate or not pattern:
        raise BlocksError(f"{path}: no .param icp2 icp1 icp0 line, no .param rate line or no pattern comment, "
                          "so the detector's gain is unknown")
    bits = pattern.group(1)
    return sum(bits[index] != bits[index - 1] for index in range(len(bits))) / len(bits)


def code_bits(code):
    """The deck's code parameters for one pump code."""
    if not (isinstance(code, int) and 0 <= code <= 7):
        raise BlocksError(f"pump code {code!r} is not 0 to 7")
    return {"icp2": code >> 2, "icp1": (code >> 1) & 1, "icp0": code & 1}


def detector_figures(output, curve, code, currents, density, ui_ps):
    """Offset, gain over an ideal Hogge detector, lag and curve of one detector run at one code.

    The curve is another run's (phase in ps, current in uA), already scaled to this run's UI.
    """
    figures = printed_figures(output)
    for name in ("offset_ps", "gain_ua_per_ui", "lag_ns"):
        if name not in figures:
            raise BlocksError(f"pdcp: {PDCP_DECK} printed no {name}")
    gain_ua_per_ui, lag_ns = figures["gain_ua_per_ui"], figures["lag_ns"]
    if not all(math.isfinite(value) for value in (figures["offset_ps"], gain_ua_per_ui, lag_ns)):
        raise BlocksError(f"pdcp at code {code}: a figure is not finite")
    if not (gain_ua_per_ui > 0 and lag_ns > 0):
        raise BlocksError(f"pdcp at code {code}: gain {gain_ua_per_ui} uA/UI and lag {lag_ns} ns must be positive")

    # Bring windows that wrapped past half a UI back beside their neighbours, so the curve is one period
    # about its zero. Left at the far end, they would give the model a false lock point at a lower rate.
    offset = figures["offset_ps"]
    phase = offset + (curve[:, 0] - offset + ui_ps / 2) % ui_ps - ui_ps / 2
    order = np.argsort(phase)
    if np.any(np.diff(phase[order]) <= 0):
        raise BlocksError(f"pdcp at code {code}: two windows of the curve lie at one phase")
    return {"phase_ps": phase[order], "current_ua": curve[order, 1], "offset_ps": offset,
            "gain": gain_ua_per_ui / (2 * currents[code] * density), "lag_ns": lag_ns}


def detector(env, folder, vctl, currents, codes, rates=RATES):
    """Detector and pump of each band in rates at the band's own bit rate and pump code: curve, offset, gain against
    an ideal Hogge detector and lag.

    The curve comes from the top band's run, the only one that ramps the clock's phase through a UI, and the
    lower bands take its shape scaled to their own UI. A band left out of rates takes the top band's figures.
    """
    density = pdcp_conditions(PDCP_DECK)
    if "r540" not in rates or any(rate not in RATES for rate in rates):
        raise BlocksError(f"bad detector rates {rates!r}: the top band's run is the one that gives the curve")

    # Run the top band first, with the ramp for the curve
    measured = {}
    curve = None
    for rate in sorted(rates, key=lambda name: -BIT_RATES[name]):
        code = codes[RATES.index(rate)]
        run = folder / rate
        params = {"vctl": f"{vctl:.5f}", **code_bits(code), "rate": f"{BIT_RATES[rate]:g}",
                  "curve": "1" if rate == "r540" else "0"}
        output = run_ngspice(run, "pdcp", bench_deck(env, PDCP_DECK, params), may_fail(PDCP_DECK))
        ui_ps = 1e3 / BIT_RATES[rate]
        if curve is None:
            curve = read_table(run / "pdcp_curve.txt", 2)
            top_ui_ps = ui_ps
        scaled = curve * np.array([ui_ps / top_ui_ps, 1.0])
        found = detector_figures(output, scaled, code, currents, density, ui_ps)
        log(f"detector at {BIT_RATES[rate]:g} Gb/s and code {code}: offset {found['offset_ps']:.2f} ps at VCTL "
            f"{vctl:.3f} V, {found['gain']:.3f} of an ideal Hogge detector at {density:.3f} transitions a bit, "
            f"pump lag {found['lag_ns']:.2f} ns")
        measured[rate] = found

    # Give each band its own figures
    values = {"pd_code": list(codes)}
    for rate in RATES:
        found = measured.get(rate, measured["r540"])
        values[f"pd_{rate}_phase_ps"] = found["phase_ps"]
        values[f"pd_{rate}_current_ua"] = found["current_ua"]
    for key, name in (("pd_offset_ps", "offset_ps"), ("pd_gain", "gain"), ("pd_lag_ns", "lag_ns")):
        values[key] = [measured.get(rate, measured["r540"])[name] for rate in RATES]
    return values


def logic_codes(path=LOGIC_REGISTERS):
    """The logic's pump code for BAND0, BAND1 and BAND2 (1.62, 2.7 and 5.4 Gb/s) after reset."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlocksError(f"{path}: cannot read the logic's pump codes ({error.strerror})") from None
    codes = []
    for band in range(3):
        found = re.search(rf"\bICP_BAND{band}\s*=\s*3'd([0-7])\b", text)
        if not found:
            raise BlocksError(f"{path}: no ICP_BAND{band} = 3'dN parameter")
        codes.append(int(found.group(1)))
    return codes


def write_parameters(path, corner, values):
    lines = [f"corner = {corner}"]
    for key, numbers in values.items():
        lines.append(f"{key} = " + " ".join(f"{float(number):.10g}" for number in np.atleast_1d(numbers)))
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(parameters, command):
    if not MODEL.exists():
        raise BlocksError(f"{MODEL} is not built; run make model")
    result = subprocess.run([str(MODEL), str(parameters), command], capture_output=True, text=True)
    for line in result.stderr.splitlines():
        print(line, flush=True)
    if result.returncode != 0:
        raise BlocksError(f"model {command} exited with {result.returncode}")
    return result.stdout


def lock_result(rate, returncode, output):
    """Lock time and pump code from one lock run; a run without lock gives its span, a lower bound."""
    if returncode != 0:
        raise BlocksError(f"lock run at {rate} exited with {returncode}")
    found = printed_figures(output)
    locked, unlocked = found.get(f"lock_{rate}_us"), found.get(f"unlocked_{rate}_us")
    if (locked is None) == (unlocked is None):
        raise BlocksError(f"lock run at {rate} printed neither or both of lock_{rate}_us and unlocked_{rate}_us")
    lock_us = locked if unlocked is None else unlocked
    if not (math.isfinite(lock_us) and lock_us > 0):
        raise BlocksError(f"lock run at {rate} printed a lock time of {lock_us}")
    if unlocked is None:
        code = re.search(r"^lock_run: band \d+, pump code ([0-7]), .* at lock$", output, flags=re.MULTILINE)
    else:
        code = re.search(r"^lock_run: ended in state \w+, .*, pump code ([0-7]), ", output, flags=re.MULTILINE)
    if not code:
        raise BlocksError(f"lock run at {rate} printed no pump code")
    return lock_us, int(code.group(1)), unlocked is None


def lock_times(parameters):
    """Lock time of the logic closed around the model at each rate, and the pump code it ended with."""
    if not LOCK_RUN.exists():
        print(f"blocks: {LOCK_RUN} is not built, so lock_r540_us, lock_r270_us and lock_r162_us are not measured",
              file=sys.stderr, flush=True)
        return {}, {}
    figures, codes = {}, {}
    for rate in reversed(RATES):
        result = subprocess.run([str(LOCK_RUN), str(parameters), rate], capture_output=True, text=True)
        for line in (result.stdout + result.stderr).splitlines():
            if not FIGURE.match(line):
                log(line)
        lock_us, code, locked = lock_result(rate, result.returncode, result.stdout)
        if not locked:
            log(f"lock run at {rate}: no lock, so lock_{rate}_us is the simulated span of {lock_us:.3f} us, "
                "a lower bound of the lock time")
        figures[f"lock_{rate}_us"] = lock_us
        codes[rate] = code
    return figures, codes


def blocks():
    """Measure the blocks, write the parameters and run the model; returns the model's figures."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    started = child_cpu()
    log(f"corner {env['SIGNOFF_CORNER']}, VDD {env['SIGNOFF_VDD']} V, VCC {env['SIGNOFF_VCC']} V")

    # Simulate each block at the corner
    values = {}
    values.update(front_end(env, folder / "front"))
    values.update(loop_filter(env, folder / "filter"))
    values.update(frequency_pump(env, folder / "pfd_pump"))
    values.update(pump(env, folder / "pump"))
    curves, preset = ring(env, folder / "ring")
    values.update(curves)
    codes = logic_codes()
    values.update(detector(env, folder / "pdcp", preset, values["icp_ua"], codes))

    # Close the logic around the model, and show the model's codes nearest the bandwidth targets
    parameters = folder / "model_params.txt"
    write_parameters(parameters, env["SIGNOFF_CORNER"], values)
    nearest = re.match(r"^icp_code = ([0-7]) ([0-7]) ([0-7])$", run_model(parameters, "codes").strip())
    if not nearest:
        raise BlocksError("the model found no pump code for each rate")
    locks, locked_codes = lock_times(parameters)

    # Take the pump codes the logic ended its lock runs with, or its reset codes without a lock run
    if locked_codes:
        values["icp_code"] = [locked_codes[rate] for rate in RATES]
        source = "the logic's lock runs"
    else:
        values["icp_code"] = codes
        source = f"the logic's reset values in {LOGIC_REGISTERS.relative_to(ROOT)}"
    if values["icp_code"] != codes:
        raise BlocksError(f"the logic ran pump codes {values['icp_code']}, but the detector was measured at {codes}")
    log(f"pump codes at 1.62, 2.7 and 5.4 Gb/s: {' '.join(map(str, values['icp_code']))} from {source}, "
        f"{' '.join(nearest.groups())} nearest the bandwidth targets on the model")
    write_parameters(parameters, env["SIGNOFF_CORNER"], values)

    # Run the model at those codes
    output = run_model(parameters, "all")
    for line in output.splitlines():
        if line.startswith("#"):
            log(line.lstrip("# "))
    figures = printed_figures(output)
    figures.update(locks)
    figures["pump_code_r540"] = values["icp_code"][RATES.index("r540")]
    figures["blocks_cpu_s"] = child_cpu() - started
    return figures


def top_band_detector(values):
    """Detector values without the curves of the bands below the top one, which took the top band's."""
    for rate in RATES[:-1]:
        for kind in ("phase_ps", "current_ua"):
            if values.pop(f"pd_{rate}_{kind}", None) is None:
                raise BlocksError(f"the detector gave no pd_{rate}_{kind} to leave out")
    return values


def lane_model():
    """The blocks that the model's eye and sampling margin read, and the model's eye; returns its figures.

    The eye runs the top band at the logic's code for band 2, the band that the lane deck holds. The
    parameters hold no ring or detector curve of the other bands, so the model fails any command that
    needs them, and the jitter and lock figures are left to the blocks bench.
    """
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    started = child_cpu()
    log(f"corner {env['SIGNOFF_CORNER']}, VDD {env['SIGNOFF_VDD']} V, VCC {env['SIGNOFF_VCC']} V, "
        "the lane's own model run")

    # Simulate the blocks the eye reads
    values = {}
    values.update(front_end(env, folder / "front"))
    values.update(loop_filter(env, folder / "filter"))
    values.update(frequency_pump(env, folder / "pfd_pump"))
    values.update(pump(env, folder / "pump"))
    top = RATES.index("r540")
    curves, preset = ring(env, folder / "ring", preset_bands=(top,), curve_bands=(top,))
    values.update(curves)
    codes = logic_codes()
    values.update(top_band_detector(detector(env, folder / "pdcp", preset, values["icp_ua"], codes,
                                             rates=("r540",))))
    values["icp_code"] = codes
    log(f"pump codes at 1.62, 2.7 and 5.4 Gb/s: {' '.join(map(str, values['icp_code']))} from the logic's "
        f"reset values in {LOGIC_REGISTERS.relative_to(ROOT)}")

    # Run the model's eye
    parameters = folder / "model_params.txt"
    write_parameters(parameters, env["SIGNOFF_CORNER"], values)
    output = run_model(parameters, "eye")
    figures = printed_figures(output)
    for name in ("model_eye_width_ui", "model_margin_mv"):
        if name not in figures:
            raise BlocksError(f"the model's eye printed no {name}")
    figures["pump_code_r540"] = values["icp_code"][RATES.index("r540")]
    figures["blocks_cpu_s"] = child_cpu() - started
    return figures


def error_pct(model, transistor):
    """100 (model - transistor) / transistor."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise BlocksError(f"cannot compare model {model!r} with transistors {transistor!r}")
    return 100.0 * (model - transistor) / transistor


def compare(figures, folder):
    """Model against the transistor lane's counted window, from the lane's summary."""
    summary = Path(folder) / "lane_summary.json"
    try:
        lane = json.loads(summary.read_text())["figures"]
        width, margin = float(lane["eye_width_ui"]), float(lane["sampling_margin_mv"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BlocksError(f"{summary}: no transistor eye width or sampling margin ({error})") from None
    log(f"eye width: model {figures['model_eye_width_ui']:.4f} UI, transistors {width:.4f} UI")
    log(f"sampling margin: model {figures['model_margin_mv']:.1f} mV, transistors {margin:.1f} mV")
    return {"model_eye_width_error_pct": error_pct(figures["model_eye_width_ui"], width),
            "model_margin_error_pct": error_pct(figures["model_margin_mv"], margin)}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        show(blocks())
    except BlocksError as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


def with_lane(lane):
    """The model's eye, then the transistor lane, then their comparison."""
    try:
        figures = lane_model()
        show(figures)
        lane(int(figures["pump_code_r540"]))
        show(compare(figures, os.environ["SIGNOFF_DIR"]))
    except BlocksError as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
