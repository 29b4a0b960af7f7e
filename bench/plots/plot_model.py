#!/usr/bin/env python3
"""Training trace and jitter tolerance from a model bench run: plot_model.py RUN_FOLDER TRAINING.png JTOL.png"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATES = {1: "cal", 2: "settle", 3: "wait", 4: "vref", 5: "wait", 6: "acq", 7: "align", 8: "scale", 9: "data"}
MASK = [(2e6, 1.0), (100e6, 0.15)]


def newest(folder, name):
    found = sorted(Path(folder).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"plot_model.py: no {name} under {folder}")
    return found[-1]


def plot_training(trace, output):
    rows = np.loadtxt(trace, ndmin=2)
    if rows.shape[0] < 10 or rows.shape[1] != 12:
        raise SystemExit(f"plot_model.py: {trace} is not a training trace")
    words = (rows[:, 0] - rows[0, 0]) / 2000.0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    top.plot(words, rows[:, 2], label="interpolator code", lw=1)
    top.plot(words, rows[:, 3], label="vref_code", lw=1)
    top.plot(words, rows[:, 4] * 4, label="scale x 4", lw=1)
    top.set_ylabel("code")
    top.legend(fontsize=7, loc="upper left")
    for slicer in range(6):
        bottom.plot(words, rows[:, 6 + slicer], lw=0.8, label=f"trim{slicer}")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("word (2 ns)")
    bottom.legend(fontsize=6, ncol=3, loc="lower right")
    state = rows[:, 1].astype(int)
    changes = np.nonzero(np.diff(state))[0] + 1
    for axis in (top, bottom):
        for index in changes:
            axis.axvline(words[index], color="grey", lw=0.5)
    for start, stop in zip(np.r_[0, changes], np.r_[changes, len(state)]):
        if stop - start > len(state) / 40:
            top.text((words[start] + words[stop - 1]) / 2, top.get_ylim()[1], STATES.get(state[start], "?"),
                     ha="center", va="bottom", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_jtol(curve, output):
    kinds = {"ramp": [], "chirp": [], "narrowed": []}
    for line in Path(curve).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        kind, hz, uipp = line.split()
        kinds[kind].append((float(hz), float(uipp)))
    if not kinds["ramp"] or not kinds["narrowed"]:
        raise SystemExit(f"plot_model.py: {curve} holds no ramp or no narrowed point")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    ramp = np.array(sorted(kinds["ramp"]))
    axes.loglog(ramp[:, 0] / 1e6, ramp[:, 1], "o-", label="first error of a ramp", ms=4)
    if kinds["chirp"]:
        chirp = np.array(kinds["chirp"])
        axes.loglog(chirp[:, 0] / 1e6, chirp[:, 1], "v", label="first error of a chirp", ms=5)
    narrowed = np.array(kinds["narrowed"])
    axes.loglog(narrowed[:, 0] / 1e6, narrowed[:, 1], "s", label="tolerance (narrowed)", ms=6)
    mask = np.array(MASK)
    axes.loglog(mask[:, 0] / 1e6, mask[:, 1], "kx", label="specification", ms=8)
    axes.set_xlabel("jitter frequency (MHz)")
    axes.set_ylabel("amplitude (UIpp)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_model.py RUN_FOLDER TRAINING.png JTOL.png", file=sys.stderr)
        return 2
    plot_training(newest(arguments[0], "trace.txt"), arguments[1])
    plot_jtol(newest(arguments[0], "jtol.txt"), arguments[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
