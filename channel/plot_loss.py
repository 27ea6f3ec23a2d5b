#!/usr/bin/env python3
"""Channel loss plot."""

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

DECK = """* Channel loss sweep
.include {channel}

VSP sourcep 0 dc 0 ac 0.5
VSN sourcen 0 dc 0 ac 0.5 180
RSP sourcep inp 50
RSN sourcen inn 50

XCHANNEL inp inn outp outn channel

RLP outp 0 50
RLN outn 0 50

.control
ac dec 50 1e7 1e10
let h = v(outp) - v(outn)
wrdata {output} h
.endc

.end
"""


def sweep(channel):
    """Differential insertion loss of the channel netlist from ngspice."""
    executable = shutil.which("ngspice")
    if executable is None:
        sys.exit("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        output = folder / "loss.txt"
        deck = folder / "loss.sp"
        deck.write_text(DECK.format(channel=channel.resolve(), output=output))
        print(f"running ngspice on {channel}")
        result = subprocess.run([executable, "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=300)
        if result.returncode != 0 or not output.is_file():
            sys.exit(f"ngspice sweep failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        table = np.loadtxt(output, ndmin=2)
    frequency = table[:, 0]
    gain = 2 * (table[:, 1] + 1j * table[:, 2])
    return frequency, -20 * np.log10(np.abs(gain))


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's differential insertion loss.")
    parser.add_argument("--channel", type=Path, default=ROOT / "channel" / "channel.sp")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "channel_loss.png")
    arguments = parser.parse_args()

    frequency, loss = sweep(arguments.channel)
    nyquist = np.interp(np.log10(2.7e9), np.log10(frequency), loss)
    print(f"loss at 2.7 GHz: {nyquist:.2f} dB")

    # draw the loss curve
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency / 1e9, loss, color="tab:blue")
    axes.plot([2.7], [nyquist], "o", color="tab:red")
    axes.annotate(f"{nyquist:.1f} dB at 2.7 GHz", (2.7, nyquist), textcoords="offset points", xytext=(-130, 6))
    axes.set_xlim(0.01, 10)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Differential insertion loss of the channel model, pads excluded")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
