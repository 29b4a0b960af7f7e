"""The interpolator bench: the lane's clock path with seed-1 mismatch, every code and the wrap in one transient,
`sel` stepped in the logic's own order, and every edge of the four slicer clocks counted."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError, cpu_seconds  # noqa: E402
from lib.lane_constants import CODES, WCK_PERIOD  # noqa: E402
from lib.measurements import edge_faults  # noqa: E402
from lib.simulation import read_wrdata  # noqa: E402

LANE_SEED = 1
# A step shorter than this leaves an interval inside the tolerance; anything else is a missing or an extra edge.
EDGE_TOLERANCE = 25e-12


def steps_of(rows, period=WCK_PERIOD, codes=CODES):
    """Each column's step from every code to the next, the one across the wrap included, from the sweep's rows.

    The rows run in sweep order, codes 0 to 63 and then 0 again. A step is the later phase minus the earlier one,
    brought into [-period/2, period/2), so a backward step stays negative."""
    table = np.array(rows, float)
    if table.ndim != 2 or table.shape[1] != 1 + len(tables.PI_COLUMNS) or not np.all(np.isfinite(table)):
        raise BenchError("the interpolator rows are garbled")
    order = [int(code) for code in table[:, 0]]
    if order != list(range(codes)) + [0]:
        raise BenchError(f"the sweep ran codes {order[:3]}...{order[-3:]}, not 0 to {codes - 1} and back to 0")
    return tables.wrap(np.diff(table[:, 1:], axis=0), period)


def clock_errors(rows, period=WCK_PERIOD):
    """Duty-cycle error (ckdb against half a period after ckd) and data-to-edge error (cke against a quarter
    period after ckd) at every code, each the worst of either sign."""
    spacing = tables.pi_spacing_error(np.array(rows, float)[:-1, 1:], period)
    edge, duty = spacing[:, 0], spacing[:, 1]
    edge_odd = tables.wrap(spacing[:, 2] - duty, period)
    return tables.worst_signed(duty), tables.worst_signed(np.concatenate([edge, edge_odd]))


def count_edges(folder, start, stop):
    """Edges and faulty intervals of each slicer clock from `start`, once the first code has settled, to the end."""
    waves = read_wrdata(Path(folder) / "pi_sweep.txt", ["wck0"] + tables.PI_COLUMNS, stop=stop)
    level = float(np.max(waves["wck0"])) / 2
    keep = waves["time"] >= start
    counts, faults = {}, {}
    for name in tables.PI_COLUMNS:
        counts[name], faults[name] = edge_faults(waves["time"][keep], waves[name][keep], level, WCK_PERIOD,
                                                 EDGE_TOLERANCE)
    return counts, faults


def bench_pi(corner):
    started = cpu_seconds()
    corner.seed = LANE_SEED
    rows, _ = tables.measure_pi(corner)
    stop = tables.PI_FIRST_HOLD + tables.PI_HOLD * (len(rows) - 1) + tables.STOP_SKEW
    counts, faults = count_edges(corner.folder, tables.PI_FIRST_HOLD - tables.PI_WINDOW, stop)
    steps = steps_of(rows) * 1e12
    duty, edge = clock_errors(rows)
    figures = {
        "mismatch_seed": LANE_SEED,
        "codes": len({int(row[0]) for row in rows}),
        "monotonic": int(bool(np.all(steps > 0))),
        "max_step_ps": float(steps.max()),
        "min_step_ps": float(steps.min()),
        "duty_error_ps": duty * 1e12,
        "data_to_edge_error_ps": edge * 1e12,
        **{f"edges_{name}": count for name, count in counts.items()},
        "edge_faults": sum(faults.values()),
    }
    for index, name in enumerate(tables.PI_COLUMNS):
        figures[f"max_step_{name}_ps"] = float(steps[:, index].max())
    figures["cpu_seconds"] = cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["edge_faults"]:
        raise BenchError(f"{figures['edge_faults']} slicer clock intervals are not one WCK period: a missing or extra "
                         "edge")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The interpolator bench at one corner, run by hand.")
    parser.add_argument("run", type=Path, help="folder for the deck, waveforms and log")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(tables.CORNERS)}")
    parser.add_argument("--wire", type=float, choices=(1.0, 2.0), default=1.0, help="wire-load factor")
    options = parser.parse_args(arguments)
    try:
        bench_pi(hand_corner.corner_at(options.corner, options.run.resolve(), options.wire))
    except BenchError as error:
        print(f"pi.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
