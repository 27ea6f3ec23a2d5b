#!/usr/bin/env python3
# Lane bench

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lanelib import bits as bitlib  # noqa: E402
from lanelib import align, clock, energy, eye, waveform  # noqa: E402
from lanelib.prbs import prbs7  # noqa: E402
from lanelib.transmitter import transmitter_lines  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402

BIT_RATE = 5.4e9
UI = 1.0 / BIT_RATE
CLOCK_HZ = BIT_RATE / 2
SETTLE_BITS = 32
COUNT_BITS = 127
SENT_BITS = 185
PRESET_PPM = 200.0
PRBS_SEED = 0x55

# Hierarchy above the listed leaf cells, and the channel
PARENTS = ["circuits/pd_hogge.sp", "circuits/div_cml2.sp", "circuits/demux_cml.sp",
           "circuits/des_1to5.sp", "circuits/div_cmos.sp", "channel/channel.sp"]
CLOCK_PATH = "benches/lane_netlist.sp"
WORD_PATH = "benches/lane_words.sp"

# DES bit of each serial position in a word, oldest first
# Each shift stage holds four bits in the order odd B, even B, odd A, even A, and Q4 is the oldest stage.
STREAMS = {"even_a": range(0, 5), "odd_a": range(5, 10), "even_b": range(10, 15), "odd_b": range(15, 20)}
WORD_ORDER = [STREAMS[stream][4 - stage] for stage in range(5) for stream in ("odd_b", "even_b", "odd_a", "even_a")]

# Filter preset
FILTER_NODES = ["vctl", "xfilter.zero"]

SAVED = ["v(padp)", "v(padn)", "v(dp)", "v(dn)", "v(ckp)", "v(ckn)", "v(vctl)", "v(wclk)",
         *[f"v(des{bit})" for bit in range(20)], "i(vcc)", "i(vdd)"]


class LaneError(RuntimeError):
    """A simulation or set-up step that failed."""


def log(message):
    print(f"lane: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def deck_text(env, title, netlists, params, ics, sources, control):
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             "* The whole lane's operating point needs a firmer shunt than the header's to converge at ff_cold.",
             ".option rshunt=1e8",
             f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {ROOT / path}" for path in PARENTS],
             *[f".param {name}={value}" for name, value in params.items()],
             *[f".include {ROOT / path}" for path in netlists],
             sources,
             *[f".ic v({node})={value}" for node, value in ics.items()],
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    if result.returncode != 0:
        raise LaneError(f"ngspice {name} exited with {result.returncode}; see {folder / (name + '.log')}")
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if any(word in line for word in ("Error", "ERROR", "Timestep too small", "singular matrix", "aborted"))]
    if bad:
        raise LaneError(f"ngspice {name}: {bad[0].strip()}")
    log(f"{name} took {time.time() - wall:.0f} s of wall time")
    return cpu


def control_lines(stop, saved, out):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"save {' '.join(saved)}",
            f"tran 0.5p {stop:.4e} 0 1p",
            f"wrdata {out} {' '.join(saved)}", "quit"]


def lane_params(pump):
    return {"rate1": 1, "rate0": 0, "band2": 1, "band1": 0, "band0": 0, "pd_en": pump}


def filter_ics(vctl):
    return {node: f"{vctl:.6f}" for node in FILTER_NODES}


def transmitter(bits, start):
    text, _ = transmitter_lines(bits, UI, start, "txp", "txn")
    return text


def ring_run(env, folder, index, vctl, bits, tx_start, stop):
    """Lane with its phase pump held off: the ring's frequency and phase, and the data's phase."""
    name = f"preset{index}"
    saved = ["v(ckp)", "v(ckn)", "v(dp)", "v(dn)", "v(vctl)"]
    text = deck_text(env, f"bierate lane preset run {index}", [CLOCK_PATH], lane_params(0), filter_ics(vctl),
                     transmitter(bits, tx_start), control_lines(stop, saved, f"{name}.txt"))
    run_ngspice(folder, name, text)
    data = waveform.read_wrdata(folder / f"{name}.txt", saved)
    check_preset(data, vctl, name)
    return data


def search_preset(env, folder, bits, tx_start, stop, window):
    """Secant search of VCTL for the ring at half the bit rate."""
    points = []
    vctl = [0.55, 0.60]
    for index in range(10):
        if index >= 2:
            (v0, e0), (v1, e1) = points[-2], points[-1]
            if e1 == e0:
                raise LaneError("secant search stalled: two runs gave the same frequency")
            vctl.append(min(1.0, max(0.2, v1 - e1 * (v1 - v0) / (e1 - e0))))
        data = ring_run(env, folder, index, vctl[index], bits, tx_start, stop)
        t = data["time"]
        ck = data["v(ckp)"] - data["v(ckn)"]
        error = clock.frequency_error_ppm(t, ck, CLOCK_HZ, *window)
        log(f"preset run {index}: VCTL {vctl[index]:.5f} V, ring {error:+.0f} ppm")
        points.append((vctl[index], error))
        if abs(error) <= PRESET_PPM / 2:
            return vctl[index], error, data
    raise LaneError(f"VCTL search did not reach {PRESET_PPM / 2:.0f} ppm in 10 runs")


def alignment_delay(data, window):
    """Transmitter delay that puts the data crossings midway between clock edges at the detector."""
    return align.alignment_delay(data["time"], data["v(ckp)"] - data["v(ckn)"], data["v(dp)"] - data["v(dn)"],
                                 UI, *window)


def main_run(env, folder, vctl, bits, tx_start, stop):
    text = deck_text(env, "bierate lane", [CLOCK_PATH, WORD_PATH], lane_params(1), filter_ics(vctl),
                     transmitter(bits, tx_start), control_lines(stop, SAVED, "lane.txt"))
    cpu = run_ngspice(folder, "lane", text)
    data = waveform.read_wrdata(folder / "lane.txt", SAVED)
    check_preset(data, vctl, "lane")
    return data, cpu


def check_preset(data, vctl, name):
    """Fail a run whose operating point let VCTL off its preset, which ngspice's fallback can do."""
    start = float(data["v(vctl)"][0])
    if abs(start - vctl) > 1e-3:
        raise LaneError(f"{name} started at VCTL {start:.4f} V, not the preset {vctl:.4f} V")


def measure(data, bits, tx_start, vdd, vcc, preset_error):
    t = data["time"]

    # Bits through the lane
    instants = bitlib.word_instants(t, data["v(wclk)"], vdd, 0.5e-9, tx_start, t[-1] - 1e-9)
    words = bitlib.sample_words(t, [data[f"v(des{bit})"] for bit in range(20)], instants, vdd)
    received = bitlib.serial_order(words, WORD_ORDER)
    result = bitlib.compare(bits, received, SETTLE_BITS, COUNT_BITS, latencies=range(-len(received), 60))

    # Window of the counted bits at the detector input
    first_word = max(0, SETTLE_BITS - result.latency)
    count_start = tx_start + (first_word + result.latency) * UI
    count_stop = count_start + result.bits * UI
    log(f"counted bits from {count_start * 1e9:.2f} to {count_stop * 1e9:.2f} ns (transmitter time)")

    # Eye at the detector input
    dd = data["v(dp)"] - data["v(dn)"]
    delay = align.whole_bit_delay(t, dd, UI, tx_start)
    window = (count_start + delay, count_stop + delay)
    width = eye.eye_width_ui(t, dd, UI, tx_start + delay, *window)
    height = eye.eye_height_mv(t, dd, UI, tx_start + delay, bits, *window)

    # Clock duty at the detector latches
    duty = clock.duty_pct(t, data["v(ckp)"] - data["v(ckn)"], *window)

    # Energy from both supplies
    pj = energy.energy_pj_per_bit(t, {"vcc": data["i(vcc)"], "vdd": data["i(vdd)"]},
                                  {"vcc": vcc, "vdd": vdd}, *window, BIT_RATE)

    # Mean differential pad voltage
    pads = data["v(padp)"] - data["v(padn)"]
    pad_mean = energy.window_mean(t, pads, *window)

    return window, {
        "errors": result.errors,
        "bits": result.bits,
        "eye_width_ui": width,
        "eye_height_mv": height.height_mv,
        "duty_pct": duty.worst_pct,
        "energy_pj_per_bit": pj,
        "preset_error_ppm": preset_error,
        "pad_mean_mv": pad_mean * 1e3,
        "latency_bits": result.latency,
    }


def lane():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    log(f"corner {env['SIGNOFF_CORNER']}, VDD {vdd} V, VCC {vcc} V")
    bits = prbs7(SENT_BITS, PRBS_SEED)
    tx_start = 0.3e-9

    # Find the VCTL preset with the phase pump off
    preset_stop = 6.5e-9
    vctl, preset_error, preset = search_preset(env, folder, bits, tx_start, preset_stop, (2.5e-9, preset_stop))

    # Align the data to the ring
    shift = alignment_delay(preset, (2.0e-9, preset_stop))
    tx_start += shift
    log(f"transmitter delayed by {shift * 1e12:.1f} ps to centre the data on the clock edges")

    # Run the whole lane
    stop = tx_start + (SENT_BITS + 45) * UI
    data, cpu = main_run(env, folder, vctl, bits, tx_start, stop)
    window, figures = measure(data, bits, tx_start, vdd, vcc, preset_error)
    figures["lane_cpu_s"] = cpu
    summary = {"corner": env["SIGNOFF_CORNER"], "ui": UI, "tx_start": tx_start, "window": window,
               "vctl": vctl, "figures": figures}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if mode == "lane":
            lane()
        else:
            raise LaneError(f"unknown mode {mode!r}: use lane")
    except (LaneError, MeasurementError) as error:
        print(f"lane: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
