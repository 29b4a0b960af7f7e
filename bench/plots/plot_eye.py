#!/usr/bin/env python3
"""Eye plot of the CTLE output from a lane run: plot_eye.py RUN_FOLDER_OR_TREE OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lib.lane_constants import UI  # noqa: E402
from lib.measurements import eye_metrics  # noqa: E402


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_eye.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    found = sorted(Path(arguments[0]).rglob("eye.npz"), key=lambda path: path.stat().st_mtime)
    if not found:
        print(f"plot_eye.py: no eye.npz under {arguments[0]}", file=sys.stderr)
        return 1
    data = np.load(found[-1])
    times, signal, symbols, first = data["time"], data["signal"], data["symbols"], float(data["t_first"])
    height, width, phase = eye_metrics(times, signal, symbols, first)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    offsets = np.linspace(-UI, UI, 201)
    colours = {1: "tab:red", 0: "tab:green", -1: "tab:blue"}
    for index in range(16, symbols.size):
        centre = first + index * UI + phase
        if centre + UI > times[-1]:
            break
        axes.plot(offsets * 1e12, np.interp(centre + offsets, times, signal) * 1e3, color=colours[int(symbols[index])],
                  linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("time from sampling phase (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"CTLE output, {found[-1].parent.name}: eye {height * 1e3:.1f} mV, {width:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments[1])
    print(f"wrote {arguments[1]} from {found[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
