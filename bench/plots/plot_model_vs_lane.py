#!/usr/bin/env python3
"""The model's CTLE output over the transistors' on the same symbols: plot_model_vs_lane.py OUTPUT.png RUN..."""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lib.lane_constants import UI  # noqa: E402

CENTRES = ["model_centre_error_upper_mv", "model_centre_error_lower_mv"]
COLOURS = {1: "tab:red", 0: "tab:green", -1: "tab:blue"}


def load(folder):
    """The eye record and the figures of one lane run folder."""
    folder = Path(folder)
    for name in ("eye.npz", "figures.json"):
        if not (folder / name).is_file():
            raise SystemExit(f"plot_model_vs_lane.py: no {name} in {folder}")
    record = json.loads((folder / "figures.json").read_text())
    if "lane" not in record or any(key not in record["lane"] for key in CENTRES):
        raise SystemExit(f"plot_model_vs_lane.py: {folder / 'figures.json'} lacks the model's centre errors")
    record["folder"] = folder.name
    return np.load(folder / "eye.npz"), record


def worst_centre(record):
    return max(abs(record["lane"][key]) for key in CENTRES)


def panel(axes, data, record):
    lane = record["lane"]
    times, signal, symbols, first = data["time"], data["signal"], data["symbols"], float(data["t_first"])
    model_times, model_signal = data["model_time"], data["model_signal"]
    phase = lane["loop_phase_ckd_ps"] * 1e-12
    offsets = np.linspace(-UI, UI, 201)
    for index in range(16, symbols.size):
        centre = first + index * UI + phase
        if centre + UI > times[-1] or index * UI + phase + UI > model_times[-1]:
            break
        colour = COLOURS[int(symbols[index])]
        axes.plot(offsets * 1e12, np.interp(centre + offsets, times, signal) * 1e3, color=colour, linewidth=1.2,
                  alpha=0.25)
        axes.plot(offsets * 1e12, np.interp(index * UI + phase + offsets, model_times, model_signal) * 1e3,
                  color="black", linewidth=0.5, alpha=0.6, linestyle=(0, (3, 2)))
    for slicer in (0, 1):
        axes.axhline(lane[f"slicer{slicer}_threshold_mv"], color="tab:purple", linewidth=0.8, linestyle="--")
    for side in ("upper", "lower"):
        axes.axhline(lane[f"eye_centre_{side}_ckd_mv"], color="tab:orange", linewidth=0.8, linestyle=":")
        axes.axhline(lane[f"model_eye_centre_{side}_ckd_mv"], color="black", linewidth=0.8, linestyle=":")
    axes.axvline(0, color="grey", linewidth=0.5)
    axes.set_title(f"{record['folder']}: centres off by {lane['model_centre_error_upper_mv']:+.2f} / "
                   f"{lane['model_centre_error_lower_mv']:+.2f} mV", fontsize=8)
    axes.set_xlabel("time from ckd's sampling phase (ps)", fontsize=8)
    axes.tick_params(labelsize=7)


def main(arguments):
    if len(arguments) < 2:
        print("usage: plot_model_vs_lane.py OUTPUT.png TT_RUN [RUN ...]", file=sys.stderr)
        return 2
    runs = [load(folder) for folder in arguments[1:]]
    shown = [runs[0]]
    if len(runs) > 1:
        shown.append(max(runs[1:], key=lambda run: worst_centre(run[1])))
    figure, axes = plt.subplots(1, len(shown), figsize=(4.2 * len(shown), 3.4), dpi=80, sharey=True)
    axes = np.atleast_1d(axes)
    for place, (data, record) in zip(axes, shown):
        panel(place, data, record)
    axes[0].set_ylabel("outp - outn (mV)", fontsize=8)
    figure.suptitle("CTLE output on the same symbols: transistors in broad colour, model in black dashes\n"
                    "thresholds of slicers 0 and 1 in purple, eye centres dotted (transistors orange, model black)",
                    fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments[0])
    print(f"wrote {arguments[0]} from {', '.join(arguments[1:])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
