#!/usr/bin/env python3
"""Channel loss and pulse plots."""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))

import make_channel  # noqa: E402

UI = 185.19e-12
EDGE = 20e-12
PULSE_START = 100e-12

DECK = """* Channel {name}
.include {channel}

VSP sourcep 0 {source_p}
VSN sourcen 0 {source_n}
RSP sourcep inp 50
RSN sourcen inn 50

XCHANNEL inp inn outp outn channel

RLP outp 0 50
RLN outn 0 50

.control
{commands}
.endc

.end
"""

AC_COMMANDS = """ac dec 50 1e7 1e10
let h = v(outp) - v(outn)
let r = 2 * (v(inp) - v(inn)) - 1
wrdata {output} h r
"""

PULSE_COMMANDS = """tran 1e-12 3e-9 0 1e-12
let y = v(outp) - v(outn)
let r = v(inp) - v(inn) - 0.5 * (v(sourcep) - v(sourcen))
wrdata {output} y r
"""


def pulse_source(level):
    points = [(0, 0), (PULSE_START, 0), (PULSE_START + EDGE, level), (PULSE_START + UI, level),
              (PULSE_START + UI + EDGE, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def simulate(channel, name, source, commands):
    """Run one ngspice deck on the channel netlist and return its wrdata table."""
    executable = shutil.which("ngspice")
    if executable is None:
        sys.exit("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        output = folder / f"{name}.txt"
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(name=name, channel=channel.resolve(), source_p=source[0], source_n=source[1],
                                    commands=commands.format(output=output)))
        print(f"running ngspice on {channel} ({name})")
        result = subprocess.run([executable, "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=300)
        if result.returncode != 0 or not output.is_file():
            sys.exit(f"ngspice {name} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        table = np.loadtxt(output, ndmin=2)
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        sys.exit(f"ngspice {name} gave an empty or garbled table")
    return table


def sweep(channel, name="loss"):
    """Differential insertion and return loss of a channel netlist."""
    table = simulate(channel, name, ("dc 0 ac 0.5", "dc 0 ac 0.5 180"), AC_COMMANDS)
    frequency = table[:, 0]
    gain = 2 * (table[:, 1] + 1j * table[:, 2])
    reflection = table[:, 4] + 1j * table[:, 5]
    return frequency, -20 * np.log10(np.abs(gain)), -20 * np.log10(np.abs(reflection))


def connector_return_loss():
    """Return loss of the connector alone between 50 ohm ports."""
    connector = make_channel.CONNECTOR
    lines = [".subckt channel INP INN OUTP OUTN",
             *make_channel.connector_lines(connector, "p", "INP", "OUTP"),
             *make_channel.connector_lines(connector, "n", "INN", "OUTN"),
             ".ends channel", ""]
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "connector.sp"
        netlist.write_text("\n".join(lines))
        frequency, _, return_loss = sweep(netlist, "connector")
    return frequency, return_loss


def pulse(channel):
    """Received and reflected differential voltage for one 1 V bit, and the connector's own echo."""
    source = (pulse_source(0.5), pulse_source(-0.5))
    table = simulate(channel, "pulse", source, PULSE_COMMANDS)

    # Rerun without the connector and take the difference. The ladders reflect too, because each
    # holds its part's loss in 50 ps, and their echoes overlap the connector's.
    bare = make_channel.design()
    bare.connector = None
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "channel_bare.sp"
        netlist.write_text(make_channel.netlist(bare))
        reference = simulate(netlist, "bare", source, PULSE_COMMANDS)
    echo = table[:, 3] - np.interp(table[:, 0], reference[:, 0], reference[:, 3])
    return table[:, 0], table[:, 1], table[:, 3], echo


def connector_echo_time():
    """Round trip from the transmitter port to the connector."""
    cable = make_channel.CABLE
    return PULSE_START + EDGE / 2 + UI / 2 + 2 * (cable.ladder_delay + cable.line_delay)


def plot_loss(frequency, loss, return_loss, connector, output):
    nyquist = np.interp(np.log10(2.7e9), np.log10(frequency), loss)
    nyquist_return = np.interp(np.log10(2.7e9), np.log10(frequency), return_loss)
    connector_nyquist = np.interp(np.log10(2.7e9), np.log10(connector[0]), connector[1])
    worst = np.argmin(return_loss)
    print(f"loss at 2.7 GHz: {nyquist:.2f} dB, return loss {nyquist_return:.1f} dB, "
          f"worst {return_loss[worst]:.1f} dB at {frequency[worst] / 1e9:.2f} GHz")
    print(f"connector alone: return loss {connector_nyquist:.1f} dB at 2.7 GHz")

    # draw insertion and return loss
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    upper.semilogx(frequency / 1e9, loss, color="tab:blue")
    upper.plot([2.7], [nyquist], "o", color="tab:red")
    upper.annotate(f"{nyquist:.1f} dB at 2.7 GHz", (2.7, nyquist), textcoords="offset points", xytext=(-130, 6))
    upper.set_ylim(0, None)
    upper.set_ylabel("Insertion loss (dB)")
    upper.set_title("Differential loss of the channel model, pads excluded")
    lower.semilogx(frequency / 1e9, return_loss, color="tab:green", label="channel, at the transmitter")
    lower.semilogx(connector[0] / 1e9, connector[1], color="tab:red", linestyle="--", label="connector alone")
    lower.legend(loc="lower left")
    lower.plot([2.7], [nyquist_return], "o", color="tab:red")
    lower.annotate(f"{nyquist_return:.1f} dB at 2.7 GHz", (2.7, nyquist_return), textcoords="offset points",
                   xytext=(10, 10))
    lower.set_ylim(40, 0)
    lower.set_xlim(0.01, 10)
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("Return loss (dB)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def plot_pulse(time, received, reflected, connector, output):
    echo_time = connector_echo_time()
    window = (time > echo_time - 0.25e-9) & (time < echo_time + 0.25e-9)
    if not np.any(window):
        sys.exit("the pulse run stopped before the connector's echo")
    largest = np.argmax(np.abs(connector[window]))
    echo = connector[window][largest]
    echo_at = time[window][largest]
    print(f"pulse peak {received.max() * 1e3:.1f} mV, connector echo {echo * 1e3:.1f} mV at {echo_at * 1e9:.3f} ns")

    # draw the received pulse and the reflection at the transmitter
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time * 1e9, received * 1e3, color="tab:blue", label="received, 50 ohm load")
    axes.plot(time * 1e9, reflected * 1e3, color="tab:green", label="reflected at the transmitter")
    axes.plot(time * 1e9, connector * 1e3, color="tab:red", linestyle="--", label="connector's share of it")
    axes.annotate(f"connector echo, {echo * 1e3:.0f} mV", (echo_at * 1e9, echo * 1e3), textcoords="offset points",
                  xytext=(-20, 40), ha="right", arrowprops={"arrowstyle": "->"})
    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential voltage (mV)")
    axes.set_title("One 1 V bit of 185 ps through the channel model")
    axes.legend(loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's loss and its response to one bit.")
    parser.add_argument("--channel", type=Path, default=ROOT / "channel" / "channel.sp")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "channel_loss.png")
    parser.add_argument("--pulse-output", type=Path, default=ROOT / "doc" / "channel_pulse.png")
    arguments = parser.parse_args()

    plot_loss(*sweep(arguments.channel), connector_return_loss(), arguments.output)
    plot_pulse(*pulse(arguments.channel), arguments.pulse_output)


if __name__ == "__main__":
    main()
