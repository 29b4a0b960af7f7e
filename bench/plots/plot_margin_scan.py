#!/usr/bin/env python3
"""The smaller eye opening against data sampling phase at wire 1 and 2, transistors and model:
plot_margin_scan.py OUTPUT.png FOLDER_WIRE1 FOLDER_WIRE2, or OUTPUT.png --pick FOLDER_WIRE1 FOLDER_WIRE2 ..."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lib.common import BenchError  # noqa: E402
from lib.margin_scan import CLOCKS, pair_opening, pick_worst, scan_pair  # noqa: E402

GENERATOR = "bench/plots/plot_margin_scan.py"
COLOURS = {1.0: "tab:blue", 2.0: "tab:orange"}
MARKERS = {"ckd": "o", "ckdb": "s"}
SIDES = ("transistors", "model")


def summary(pair):
    """One line a run and side: the opening at each clock's loop phase, the phases and the eye's middle."""
    lines = []
    for run in pair:
        for side in SIDES:
            scan = run[side]
            lines.append(f"{run['corner']} wire {run['wire']:g} {side}: "
                         f"opening at the loop's phase {scan['opening'] * 1e3:.1f} mV "
                         f"(ckd {scan['at_loop']['ckd'] * 1e3:.1f}, ckdb {scan['at_loop']['ckdb'] * 1e3:.1f}), "
                         f"loop phase ckd {scan['loop']['ckd'] * 1e12:.1f} ps, ckdb {scan['loop']['ckdb'] * 1e12:.1f} "
                         f"ps, middle {scan['middle'] * 1e12:.1f} ps, best {scan['smaller'].max() * 1e3:.1f} mV"
                         + (f", lane's loop_opening_mv {run['lane_loop_opening'] * 1e3:.1f}" if side == "transistors"
                            else "")
                         + f" ({run['folder']})")
    return lines


def title(pair):
    first, second = (run["folder"].resolve() for run in pair)
    return (f"Smaller eye opening against data sampling phase at {pair[0]['corner']}: {first.name} and {second.name} "
            f"in {first.parent}\ndrawn by {GENERATOR}")


def panel(axes, pair, side):
    for run in pair:
        scan, colour = run[side], COLOURS[run["wire"]]
        axes.plot(scan["phases"] * 1e12, scan["smaller"] * 1e3, color=colour, linewidth=1.2)
        axes.axvline(scan["middle"] * 1e12, color=colour, linewidth=0.8, linestyle=":")
        for clock in CLOCKS:
            axes.plot(scan["loop"][clock] * 1e12, scan["at_loop"][clock] * 1e3, linestyle="none",
                      marker=MARKERS[clock], markersize=5, markerfacecolor="none", markeredgecolor=colour)
    openings = " / ".join(f"{run[side]['opening'] * 1e3:.1f}" for run in pair)
    axes.set_title(f"{side}: {openings} mV at the loop's phase (wire 1 / 2)", fontsize=8)
    axes.set_xlabel("data sampling phase after the symbol's launch (ps)", fontsize=8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.grid(linewidth=0.3)
    axes.tick_params(labelsize=7)


def draw(output, pair):
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=80, sharey=True)
    for place, side in zip(axes, SIDES):
        panel(place, pair, side)
    axes[0].set_ylabel("smaller inner opening (mV)", fontsize=8)

    # The eye closes steeply at the ends of the UI, so the scale stops a little below zero to keep the top readable.
    best = max(run[side]["smaller"].max() for run in pair for side in SIDES) * 1e3
    axes[0].set_ylim(-0.25 * best, 1.1 * best)

    handles = [Line2D([], [], color=COLOURS[run["wire"]], linewidth=1.2, label=f"wire {run['wire']:g}") for run in pair]
    handles += [Line2D([], [], color="black", linewidth=0.8, linestyle=":", label="eye middle")]
    handles += [Line2D([], [], color="black", linestyle="none", marker=MARKERS[clock], markerfacecolor="none",
                       label=f"loop phase, {clock}") for clock in CLOCKS]
    axes[1].legend(handles=handles, fontsize=7, loc="lower center")
    figure.suptitle(title(pair), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    pick = len(arguments) >= 2 and arguments[1] == "--pick"
    folders = arguments[2:] if pick else arguments[1:]
    if len(arguments) < 3 or (not pick and len(folders) != 2) or len(folders) % 2:
        print("usage: plot_margin_scan.py OUTPUT.png FOLDER_WIRE1 FOLDER_WIRE2\n"
              "       plot_margin_scan.py OUTPUT.png --pick FOLDER_WIRE1 FOLDER_WIRE2 [FOLDER_WIRE1 FOLDER_WIRE2 ...]",
              file=sys.stderr)
        return 2
    try:
        pairs = [scan_pair(folders[index], folders[index + 1]) for index in range(0, len(folders), 2)]
        worst = pick_worst(pairs)
    except BenchError as error:
        print(f"plot_margin_scan.py: {error}", file=sys.stderr)
        return 1
    for pair in pairs:
        print("\n".join(summary(pair)))
    if pick:
        print(f"worst corner: {pairs[worst][0]['corner']}, {pair_opening(pairs[worst]) * 1e3:.1f} mV at the loop's "
              f"phase on transistors")
    draw(arguments[0], pairs[worst])
    print(f"wrote {arguments[0]} from {' and '.join(str(run['folder']) for run in pairs[worst])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
