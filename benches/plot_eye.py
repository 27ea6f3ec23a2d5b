#!/usr/bin/env python3
# Eye plot of a lane run

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanelib import eye, waveform  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), sys.argv[2]
    summary = json.loads((folder / "lane_summary.json").read_text())
    data = waveform.read_wrdata(folder / "lane.txt", ["v(dp)", "v(dn)"])
    ui, (start, stop) = summary["ui"], summary["window"]

    # Fold the counted bits on two UI of the transmitter's clock, eye centre at 1 UI
    t = data["time"]
    differential = data["v(dp)"] - data["v(dn)"]
    _, centre = eye.widest_gap(eye.crossing_phases(t, differential, ui, summary["tx_start"], start, stop))
    inside = (t >= start) & (t <= stop)
    grid = np.arange(start, stop, ui / 64)
    v = np.interp(grid, t[inside], differential[inside])
    phase = ((grid - summary["tx_start"] - (centre - 1.0) * ui) % (2 * ui)) / ui

    # Draw each trace between wraps
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        axes.plot(piece_t, piece_v * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)
    figures = summary["figures"]
    axes.set_title(f"Detector input, transistor lane (schematic), {summary['corner']}: "
                   f"{figures['bits']} bits, width {figures['eye_width_ui']:.2f} UI, "
                   f"height {figures['eye_height_mv']:.0f} mV", fontsize=8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_xlim(0, 2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main()
