#!/usr/bin/env python3
# Lane bench

import hashlib
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lanelib import bits as bitlib  # noqa: E402
from lanelib import align, clock, energy, eye, loop, waveform  # noqa: E402
from lanelib.prbs import prbs7  # noqa: E402
from lanelib.spicelog import trouble_lines  # noqa: E402
from lanelib.transmitter import transmitter_lines  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402

BIT_RATE = 5.4e9
UI = 1.0 / BIT_RATE
CLOCK_HZ = BIT_RATE / 2
SETTLE_BITS = 32
COUNT_BITS = 127
SENT_BITS = SETTLE_BITS + COUNT_BITS
PRBS_SEED = 0x76
TX_START = 0.3e-9

# Bits simulated after the last sent bit, for the pipeline and the last word
TAIL_BITS = 36

# Preset search
PRESET_PPM = 600.0
PRESET_PHASE_UI = 0.03
PRESET_REACH = 0.3
PRESET_RUNS = 6
PRESET_ALIGN_PPM = 50000.0
PRESET_SPAN = 3e-9
RING_SETTLED = 6e-9

# Starting guesses: the filter voltage and transmitter delay at each corner, the ring's gain, and
# the pump's mean drop on R1 per UI of phase
START = {"tt": (0.5520, 114.7e-12), "ss_hot": (0.6780, 124.0e-12), "ss_cold": (0.6161, 107.0e-12),
         "ff_cold": (0.4688, 86.5e-12)}
RING_GAIN_PPM_PER_V = 2.0e6
PUMP_SLOPE_MV_PER_UI = -5.4

# Duty corrector preset: its integrator's level below VCC, the slope of that node per volt of
# level and per point of duty, and the duty change its slope may still ask for at the end
DCC_START_V = -0.34
DCC_SLOPE_PER_V = -5.5e6
DCC_SLOPE_PER_PCT = 1.1e5
DCC_RESIDUAL_PCT = 0.1

# Bias core operating point at ff_cold, from the lane's own operating point
# The core has a second, zero-current solution. The lane's operating point at ff_cold still needs
# ngspice's gmin stepping, which a nodeset on every node of the lane avoids and one on any single
# block does not, so check_start stays the guard against a wrong solution.
NODESETS = {
    "ff_cold": {"xbias.vbg": 1.0349, "xbias.pg": 1.4985, "xbias.og": 1.5980, "xbias.vfb": 1.0383,
                "xbias.vb1": 0.8116, "xbias.nt": 0.9848, "vccl": 1.3800, "vterm": 2.0590, "vref": 0.6180},
}

# R1 C2 of loop_filter (2.49 kOhm, 1.59 pF at tt)
FILTER_TAU_RIPPLE = 3.96e-9

# Simulator settings, which the run-time study overrides from the environment
# At ff_cold a 4 ps step moved the clock-to-crossing distance by 7 ps from the same preset, outside
# the 1 ps that a cut may move a time, so that corner stays at 3 ps.
SETTINGS = {"step_ps": 5.0, "solver": "sparse", "reltol": 1e-3, "trtol": 7.0, "method": "trap",
            "tail_bits": TAIL_BITS}
CORNER_STEP_PS = {"ff_cold": 3.0}

# Hierarchy above the listed leaf cells, and the channel
PARENTS = ["circuits/pd_hogge.sp", "circuits/div_cml2.sp", "circuits/demux_cml.sp",
           "circuits/des_1to5.sp", "circuits/div_cmos.sp", "channel/channel.sp"]
CLOCK_PATH = "benches/lane_netlist.sp"
WORD_PATH = "benches/lane_words.sp"

# DES bit of each serial position in a word, oldest first
# Each shift stage holds four bits, oldest first even B, odd B, even A, odd A, and Q4 is the oldest stage.
STREAMS = {"even_a": range(0, 5), "odd_a": range(5, 10), "even_b": range(10, 15), "odd_b": range(15, 20)}
STAGE_ORDER = ("even_b", "odd_b", "even_a", "odd_a")
WORD_ORDER = [STREAMS[stream][4 - stage] for stage in range(5) for stream in STAGE_ORDER]

# Filter preset
FILTER_NODES = ["vctl", "xfilter.zero"]

PRESET_SAVED = ["v(ckp)", "v(ckn)", "v(dp)", "v(dn)", "v(vctl)", "v(xfilter.zero)", "v(dccint)"]
SAVED = ["v(padp)", "v(padn)", "v(dp)", "v(dn)", "v(ckp)", "v(ckn)", "v(vctl)", "v(xfilter.zero)", "v(dccint)",
         "v(wclk)",
         *[f"v(des{bit})" for bit in range(20)], "i(vcc)", "i(vdd)"]


class LaneError(RuntimeError):
    """A simulation or set-up step that failed."""


class PresetTooShort(LaneError):
    """A preset run that ended too soon after the data reached the detector."""

    def __init__(self, arrival):
        super().__init__(f"data reached the detector at {arrival * 1e9:.2f} ns, too late for the preset run")
        self.arrival = arrival


def log(message):
    print(f"lane: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def settings(corner):
    """Simulator settings, each overridable by LANE_<NAME> in the environment."""
    chosen = dict(SETTINGS, step_ps=CORNER_STEP_PS.get(corner, SETTINGS["step_ps"]))
    for name, default in SETTINGS.items():
        text = os.environ.get(f"LANE_{name.upper()}")
        if text:
            chosen[name] = type(default)(text)
    if chosen["solver"] not in ("sparse", "klu") or chosen["method"] not in ("trap", "gear"):
        raise LaneError(f"bad solver {chosen['solver']!r} or method {chosen['method']!r}")
    return chosen


def source_versions():
    """Short git blob hashes of every file the decks read, to record which circuits a run used."""
    paths = sorted({*(ROOT / "circuits").glob("*.sp"), *[ROOT / path for path in PARENTS],
                    ROOT / CLOCK_PATH, ROOT / WORD_PATH})
    versions = {}
    for path in paths:
        data = path.read_bytes()
        blob = hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()
        versions[str(path.relative_to(ROOT))] = blob[:10]
    return versions


def deck_text(env, options, title, netlists, params, ics, sources, control):
    nodesets = NODESETS.get(env["SIGNOFF_CORNER"], {})
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             "* The whole lane's operating point needs a firmer shunt than the header's to converge at ff_cold.",
             ".option rshunt=1e8",
             f".option {options['solver']} reltol={options['reltol']:g} trtol={options['trtol']:g} "
             f"method={options['method']}",
             f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {ROOT / path}" for path in PARENTS],
             *[f".param {name}={value}" for name, value in params.items()],
             *[f".include {ROOT / path}" for path in netlists],
             sources,
             *[f".ic v({node})={value}" for node, value in ics.items()],
             *[f".nodeset v({node})={value}" for node, value in nodesets.items()],
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if result.returncode != 0:
        raise LaneError(f"ngspice {name} exited with {result.returncode}; see {folder / (name + '.log')}")
    bad = trouble_lines(result.stdout + result.stderr)
    if bad:
        raise LaneError(f"ngspice {name}: {bad[0].strip()}")
    log(f"{name} took {cpu:.0f} CPU s ({time.time() - wall:.0f} s of wall time)")
    return cpu


def control_lines(options, stop, saved, out):
    step = options["step_ps"] * 1e-12
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"save {' '.join(saved)}",
            f"tran {step / 2:.4g} {stop:.4e} 0 {step:.4g}",
            f"wrdata {out} {' '.join(saved)}", "quit"]


def lane_params(options):
    code = options["pump_code"]
    return {"rate1": 1, "rate0": 0, "band2": 1, "band1": 0, "band0": 0, "pd_en": 1,
            "icp2": (code >> 2) & 1, "icp1": (code >> 1) & 1, "icp0": code & 1}


def preset_ics(vctl, dcc):
    return {**{node: f"{vctl:.6f}" for node in FILTER_NODES}, "dccint": f"{{vcc{dcc:+.6f}}}"}


def transmitter(bits, start):
    text, _ = transmitter_lines(bits, UI, start, "txp", "txn")
    return text


def check_start(data, vctl, dcc, vcc, name):
    """Fail a run whose operating point let the filter or the corrector off its preset, which ngspice's fallback can do."""
    for node, preset in [*[(node, vctl) for node in FILTER_NODES], ("dccint", vcc + dcc)]:
        start = float(data[f"v({node})"][0])
        if abs(start - preset) > 1e-3:
            raise LaneError(f"{name} started with {node} at {start:.4f} V, not the preset {preset:.4f} V; "
                            "the operating point did not converge")


# Preset search

def preset_run(env, options, folder, index, vctl, dcc, bits, tx_start, stop):
    """Lane without its data crossings and deserializer, which do not load the clock path."""
    name = f"preset{index}"
    text = deck_text(env, options, f"bierate lane preset run {index}", [CLOCK_PATH], lane_params(options),
                     preset_ics(vctl, dcc), transmitter(bits, tx_start), control_lines(options, stop, PRESET_SAVED,
                                                                                       f"{name}.txt"))
    cpu = run_ngspice(folder, name, text)
    data = waveform.read_wrdata(folder / f"{name}.txt", PRESET_SAVED)
    check_start(data, vctl, dcc, float(env["SIGNOFF_VCC"]), name)
    return data, cpu


def preset_figures(data, tx_start):
    """Ring frequency, pump offset on the filter resistor and the data-to-clock alignment.

    The ring's tail gates settle for about 5 ns after the start, which moves its frequency by
    a few thousand ppm, so the ring is measured from RING_SETTLED on, as in the counted bits.
    The pump is measured over the same span, because before the data arrives it pumps up on
    balanced inputs, and that charge still leaves C2 during the first few ns of data.
    """
    t = data["time"]
    ck = data["v(ckp)"] - data["v(ckn)"]
    dd = data["v(dp)"] - data["v(dn)"]
    arrival = align.data_arrival(t, dd, tx_start)
    window = (max(RING_SETTLED, arrival + 8 * UI), t[-1])
    if window[1] - window[0] < PRESET_SPAN - UI:
        raise PresetTooShort(arrival)
    error = clock.frequency_error_ppm(t, ck, CLOCK_HZ, *window)
    return {
        "arrival": arrival,
        "dcc_slope": clock.slope_over_cycles(t, ck, data["v(dccint)"], *window),
        "duty_pct": clock.duty_pct(t, ck, *window, min_cycles=2).mean_pct,
        "error_ppm": error,
        "offset_mv": loop.pump_offset_mv(t, data["v(vctl)"], data["v(xfilter.zero)"], FILTER_TAU_RIPPLE,
                                         *window, 2 * UI),
        "midway": align.alignment_delay(t, ck, dd, UI, *window, clock_ppm=error)
        if abs(error) < PRESET_ALIGN_PPM else None,
        "centre": sum(window) / 2,
    }


def wrap_delay(delay):
    """Transmitter delay folded into [0, UI)."""
    return delay % UI


def search_preset(env, options, folder, bits):
    """Find the filter voltage and transmitter delay at which the loop is at rest.

    The ring must run within PRESET_PPM / 2 of half the bit rate, and the data must sit at the
    phase where the pump's mean current is zero. A plain midway alignment leaves the pump's
    static current, which pulls the clock during the counted bits.
    """
    vctl, delay = START.get(env["SIGNOFF_CORNER"], (0.55, None))
    dcc = DCC_START_V
    phased = delay is not None
    delay = delay or 0.0
    history, cpu = [], 0.0
    stop = RING_SETTLED + PRESET_SPAN
    for index in range(PRESET_RUNS):
        # Run longer if the data comes late, so the span still starts 8 UI after its arrival
        data, run_cpu = preset_run(env, options, folder, index, vctl, dcc, bits, TX_START + delay, stop)
        cpu += run_cpu
        try:
            figures = preset_figures(data, TX_START + delay)
        except PresetTooShort as short:
            stop = short.arrival + 8 * UI + PRESET_SPAN + UI
            log(f"preset run {index}: data arrived at {short.arrival * 1e9:.2f} ns, "
                f"running again to {stop * 1e9:.2f} ns")
            data, run_cpu = preset_run(env, options, folder, index, vctl, dcc, bits, TX_START + delay, stop)
            cpu += run_cpu
            figures = preset_figures(data, TX_START + delay)
        history.append((vctl, delay, phased, figures, dcc))
        log(f"preset run {index}: VCTL {vctl:.5f} V, delay {delay * 1e12:.1f} ps, "
            f"ring {figures['error_ppm']:+.0f} ppm, pump offset {figures['offset_mv']:+.3f} mV, "
            f"corrector at VCC {dcc:+.4f} V, duty {figures['duty_pct']:.2f}%")

        # Next corrector level, by a secant on its integrator's slope
        # The ring's duty hardly depends on VCTL, so the secant runs across the VCTL steps.
        per_volt, per_pct = DCC_SLOPE_PER_V, DCC_SLOPE_PER_PCT
        if index >= 1:
            previous, last = history[-2], history[-1]
            if abs(last[4] - previous[4]) > 0.5e-3:
                measured = (last[3]["dcc_slope"] - previous[3]["dcc_slope"]) / (last[4] - previous[4])
                if measured < 0:
                    per_volt = measured
            if abs(last[3]["duty_pct"] - previous[3]["duty_pct"]) > 0.05:
                measured = (last[3]["dcc_slope"] - previous[3]["dcc_slope"]) / (
                    last[3]["duty_pct"] - previous[3]["duty_pct"])
                if measured > 0:
                    per_pct = measured
        residual = -figures["dcc_slope"] / per_pct
        next_dcc = min(-0.1, max(-0.6, dcc - figures["dcc_slope"] / per_volt))

        # Next filter voltage from the ring's gain
        # The pump moves VCTL until the phase is found, and the ring follows VCTL a few ns
        # late through its tail mirrors, so a secant is taken only between phased runs.
        gain = RING_GAIN_PPM_PER_V
        if index >= 1 and history[-2][2] and phased:
            (v0, _, _, f0, _), (v1, _, _, f1, _) = history[-2], history[-1]
            if abs(v1 - v0) > 0.5e-3 and (f1["error_ppm"] - f0["error_ppm"]) / (v1 - v0) > 0:
                gain = (f1["error_ppm"] - f0["error_ppm"]) / (v1 - v0)
        next_vctl = min(1.0, max(0.2, vctl - figures["error_ppm"] / gain))

        # Edges move with the ring's new frequency
        # The ring starts at t = 0, so its edges at the window centre move by the change of period
        # times the cycles run by then.
        moved = -(next_vctl - vctl) * gain * 1e-6 * figures["centre"]

        # Next delay: midway first, then the pump's zero
        # The zero is kept within PRESET_REACH of midway, so a wrapped or saturated detector
        # can't send the search round the UI.
        correction, next_delay = UI, delay
        if figures["midway"] is not None:
            midway = delay + figures["midway"]
            if not phased:
                next_delay = midway
            else:
                slope = PUMP_SLOPE_MV_PER_UI / UI
                if index >= 1 and history[-2][2]:
                    (_, d0, _, f0, _), (_, d1, _, f1, _) = history[-2], history[-1]
                    if abs(d1 - d0) > 1e-12:
                        measured = (f1["offset_mv"] - f0["offset_mv"]) / (d1 - d0)
                        if slope * 3 <= measured <= slope / 3:
                            slope = measured
                correction = -figures["offset_mv"] / slope
                aside = (delay + correction + moved - midway + UI / 2) % UI - UI / 2
                next_delay = midway + min(PRESET_REACH * UI, max(-PRESET_REACH * UI, aside))

        if (phased and abs(figures["error_ppm"]) <= PRESET_PPM / 2 and abs(correction) <= PRESET_PHASE_UI * UI
                and abs(residual) <= DCC_RESIDUAL_PCT):
            return {"vctl": vctl, "delay": delay, "error_ppm": figures["error_ppm"],
                    "offset_mv": figures["offset_mv"], "runs": index + 1, "cpu": cpu,
                    "arrival": figures["arrival"] - TX_START - delay, "dcc": dcc, "dcc_residual_pct": residual}
        vctl, delay, phased = next_vctl, wrap_delay(next_delay), phased or figures["midway"] is not None
        dcc = next_dcc
    raise LaneError(f"preset search did not settle in {PRESET_RUNS} runs")


# Whole lane

def main_run(env, options, folder, vctl, dcc, bits, tx_start, stop):
    # LANE_SAVE adds vectors, such as inner nodes, for a diagnostic run
    saved = SAVED + os.environ.get("LANE_SAVE", "").split()
    text = deck_text(env, options, "bierate lane", [CLOCK_PATH, WORD_PATH], lane_params(options),
                     preset_ics(vctl, dcc), transmitter(bits, tx_start), control_lines(options, stop, saved,
                                                                                       "lane.txt"))
    cpu = run_ngspice(folder, "lane", text)
    data = waveform.read_wrdata(folder / "lane.txt", SAVED)
    check_start(data, vctl, dcc, float(env["SIGNOFF_VCC"]), "lane")
    return data, cpu


def received_bits(data, bits, tx_start, vdd):
    """Bits in the words, compared with the sent bits."""
    t = data["time"]
    instants = bitlib.word_instants(t, data["v(wclk)"], vdd, 0.5e-9, tx_start, t[-1] - 1e-9)
    words = bitlib.sample_words(t, [data[f"v(des{bit})"] for bit in range(20)], instants, vdd)
    received = bitlib.serial_order(words, WORD_ORDER)
    return bitlib.compare(bits, received, SETTLE_BITS, COUNT_BITS, latencies=range(-len(received), 60))


def detector_delay(data, tx_start):
    """Whole bits from the transmitter to the data's arrival at the detector."""
    t = data["time"]
    arrival = align.data_arrival(t, data["v(dp)"] - data["v(dn)"], tx_start)
    return math.floor((arrival - tx_start) / UI) * UI


def eye_width(data, window, reference):
    """Eye width at the detector input over the window, folded on bit boundaries reference + k UI."""
    return eye.eye_width_ui(data["time"], data["v(dp)"] - data["v(dn)"], UI, reference, *window)


def sampling_margin(data, window):
    """Smallest |detector input| at the recovered clock's edges over the window, in mV."""
    return eye.clock_sampling_margin_mv(data["time"], data["v(dp)"] - data["v(dn)"],
                                        data["v(ckp)"] - data["v(ckn)"], *window)


def clock_to_crossing(data, window):
    """Smallest distance of a recovered clock edge from a data crossing at the detector, in UI."""
    return align.clock_to_crossing_min_ui(data["time"], data["v(ckp)"] - data["v(ckn)"],
                                          data["v(dp)"] - data["v(dn)"], UI, *window)


def measure(data, bits, tx_start, vdd, vcc, vctl):
    t = data["time"]

    # Bits through the lane
    result = received_bits(data, bits, tx_start, vdd)

    # Counted bits at the detector input
    first_bit = max(0, SETTLE_BITS - result.latency) + result.latency
    delay = detector_delay(data, tx_start)
    reference = tx_start + delay
    window = (reference + first_bit * UI, reference + (first_bit + result.bits) * UI)
    log(f"counted bits at the detector from {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")

    # Eye and clock at the detector input
    dd = data["v(dp)"] - data["v(dn)"]
    height = eye.eye_height_mv(t, dd, UI, reference, bits, *window)
    duty = clock.duty_pct(t, data["v(ckp)"] - data["v(ckn)"], *window)

    # Energy from both supplies
    pj = energy.energy_pj_per_bit(t, {"vcc": data["i(vcc)"], "vdd": data["i(vdd)"]},
                                  {"vcc": vcc, "vdd": vdd}, *window, BIT_RATE)

    return window, {
        "errors": result.errors,
        "bits": result.bits,
        "latency_bits": result.latency,
        "eye_width_ui": eye_width(data, window, reference),
        "eye_height_mv": height.height_mv,
        "sampling_margin_mv": sampling_margin(data, window),
        "clock_to_crossing_min_ui": clock_to_crossing(data, window),
        "duty_pct": duty.worst_pct,
        "energy_pj_per_bit": pj,
        "vctl_drift_mv": loop.drift_mv(t, data["v(vctl)"], vctl, *window),
        "filter_drift_mv": loop.drift_mv(t, data["v(xfilter.zero)"], vctl, *window),
        "pad_mean_mv": 1e3 * energy.window_mean(t, data["v(padp)"] - data["v(padn)"], *window),
    }


def lane(pump_code):
    env = environment()
    if pump_code not in range(8):
        raise LaneError(f"pump code {pump_code!r} is not 0 to 7")
    options = dict(settings(env["SIGNOFF_CORNER"]), pump_code=pump_code)
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    versions = source_versions()
    log(f"corner {env['SIGNOFF_CORNER']}, VDD {vdd} V, VCC {vcc} V, settings {options}")
    log("sources " + " ".join(f"{path}:{blob}" for path, blob in versions.items()))
    bits = prbs7(SENT_BITS, PRBS_SEED)

    # Find the loop's rest point
    # LANE_PRESET names an earlier run's summary whose preset is reused, for the run-time study.
    if os.environ.get("LANE_PRESET"):
        preset = dict(json.loads(Path(os.environ["LANE_PRESET"]).read_text())["preset"], runs=0, cpu=0.0)
        log(f"preset taken from {os.environ['LANE_PRESET']}")
    else:
        preset = search_preset(env, options, folder, bits)
    tx_start = TX_START + preset["delay"]
    log(f"preset VCTL {preset['vctl']:.5f} V, transmitter at {tx_start * 1e12:.1f} ps, "
        f"corrector at VCC {preset.get('dcc', DCC_START_V):+.4f} V, {preset['runs']} preset runs")

    # Run the whole lane
    stop = tx_start + preset["arrival"] + (SENT_BITS + options["tail_bits"]) * UI
    dcc = preset.get("dcc", DCC_START_V)
    data, cpu = main_run(env, options, folder, preset["vctl"], dcc, bits, tx_start, stop)
    window, figures = measure(data, bits, tx_start, vdd, vcc, preset["vctl"])
    figures.update({"preset_error_ppm": preset["error_ppm"], "preset_offset_mv": preset["offset_mv"],
                    "preset_runs": preset["runs"], "dcc_residual_pct": preset.get("dcc_residual_pct", 0.0),
                    "simulated_bits": round((stop - TX_START) / UI),
                    "lane_cpu_s": cpu, "total_cpu_s": cpu + preset["cpu"]})
    summary = {"corner": env["SIGNOFF_CORNER"], "ui": UI, "tx_start": tx_start, "window": window,
               "vctl": preset["vctl"], "preset": preset, "settings": options, "sources": versions,
               "figures": figures}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if mode == "lane":
            import blocks
            blocks.with_lane(lane)
        elif mode == "blocks":
            import blocks
            blocks.main()
        else:
            raise LaneError(f"unknown mode {mode!r}: use lane or blocks")
    except (LaneError, MeasurementError) as error:
        print(f"lane: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
