#!/usr/bin/env python3
"""Pomtra command benches: python3 bench/measure.py BENCH (run by signoff in its own run folder)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import ctle, demux, flow, lane, model, offset, pi, rtl  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.simulation import corner_from_environment  # noqa: E402


def run_folder(environment):
    """The logic's benches have no corner: they need only their run folder."""
    folder = environment.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder; run the bench through signoff")
    return Path(folder)


def bench_model(environment):
    model.bench_model(corner_from_environment(environment))


def bench_pi(environment):
    pi.bench_pi(corner_from_environment(environment))


BENCHES = {"ctle": lambda environment: ctle.bench_ctle(corner_from_environment(environment)),
           "demux": lambda environment: demux.bench_demux(corner_from_environment(environment)),
           "flow": lambda environment: flow.bench_flow(run_folder(environment)),
           "lane": lambda environment: lane.bench_lane(corner_from_environment(environment)),
           "model": bench_model,
           "offset": lambda environment: offset.bench_offset(corner_from_environment(environment)),
           "pi": bench_pi,
           "rtl": lambda environment: rtl.bench_rtl(run_folder(environment))}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        known = ", ".join(sorted(BENCHES))
        print(f"usage: measure.py BENCH, where BENCH is one of: {known}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](os.environ)
    except BenchError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
