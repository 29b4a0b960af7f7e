#!/usr/bin/env python3
"""The CTLE's two level spacings at DC, the pad driven to the far end's three levels through the channel."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError, cpu_seconds  # noqa: E402
from lib.corners import CORNERS  # noqa: E402
from lib.lane_constants import CODES, SCALE_CODE_DEFAULT  # noqa: E402
from parts import sources  # noqa: E402

LANE_SEED = 1
PAD_SYMBOLS = (-1, 0, 1)
# codes searched either side of the one predicted from vref's two ends
CODE_WINDOW = 3


def measure_level_spacings(corner):
    """The CTLE's upper and lower level spacings at DC, vref at the code nearest the pad's mid level."""
    mid = tables.measure_pad_level(corner)
    code = mid_level_code(corner, mid)
    return level_spacings(pad_levels(corner, code))


def mid_level_code(corner, mid):
    """The vref code nearest the pad's mid level `mid` (volts), as the lane's tables pick it.

    Sweeping all 64 codes costs about 3.5 CPU s at tt, so vref's two ends predict the code and only a window of codes
    around it is measured."""
    ends, _ = tables.reference_sweep(corner, "ctle_vref_ends", mid,
                                     [(0, SCALE_CODE_DEFAULT), (CODES - 1, SCALE_CODE_DEFAULT)])
    if not ends[1] > ends[0]:
        raise BenchError(f"vref at code {CODES - 1} ({ends[1] * 1e3:.1f} mV) does not lie above code 0 "
                         f"({ends[0] * 1e3:.1f} mV)")
    guess = int(np.clip(np.round((mid - ends[0]) / (ends[1] - ends[0]) * (CODES - 1)), 0, CODES - 1))
    first = min(max(guess - CODE_WINDOW, 0), CODES - 1 - 2 * CODE_WINDOW)
    codes = list(range(first, first + 2 * CODE_WINDOW + 1))
    vref, _ = tables.reference_sweep(corner, "ctle_vref_window", mid, [(code, SCALE_CODE_DEFAULT) for code in codes])
    return window_nearest_code(codes, vref, mid)


def window_nearest_code(codes, vref, level, count=CODES):
    """The code of a window of consecutive codes whose vref lies nearest `level` (volts), the lower code on a tie.

    vref must rise through the window. The nearest code may sit at an edge of the window only where that edge is
    code 0 or the last code, since a code beyond the window could lie nearer otherwise. A level more than a step
    beyond either end of vref's range is refused, as in the tables."""
    codes, vref = list(codes), np.asarray(vref, float)
    if len(codes) < 2 or vref.shape != (len(codes),) or not np.all(np.isfinite(vref)):
        raise BenchError("the vref window is missing or garbled")
    if codes != list(range(codes[0], codes[0] + len(codes))) or codes[0] < 0 or codes[-1] >= count:
        raise BenchError(f"the vref window's codes {codes} are not consecutive codes below {count}")
    if np.any(np.diff(vref) <= 0):
        raise BenchError(f"vref does not rise through codes {codes[0]} to {codes[-1]}")
    if not np.isfinite(level):
        raise BenchError("the pad's mid level is not a number")
    if codes[0] == 0 and level < 2 * vref[0] - vref[1]:
        raise BenchError(f"the pad's mid level {level * 1e3:.1f} mV lies below vref's range, from {vref[0] * 1e3:.1f} mV")
    if codes[-1] == count - 1 and level > 2 * vref[-1] - vref[-2]:
        raise BenchError(f"the pad's mid level {level * 1e3:.1f} mV lies above vref's range, to {vref[-1] * 1e3:.1f} mV")
    distance = np.abs(vref - level)
    index = int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])
    if (index == 0 and codes[0] > 0) or (index == len(codes) - 1 and codes[-1] < count - 1):
        raise BenchError(f"the pad's mid level {level * 1e3:.1f} mV lies nearest code {codes[index]}, at the edge of "
                         f"the codes measured ({codes[0]} to {codes[-1]})")
    return codes[index]


def pad_levels(corner, code):
    """The pad and outp - outn (volts) at each of the far end's three DC levels, through the channel and the
    termination, with vref at `code`. Rows of symbol, pad and output.

    The slicers are left out. Their inputs draw no DC current, and at ss_cold a deck with them gave the same levels
    at several times the CPU."""
    pad = "\n".join([f'.include "{tables.ROOT / "bench" / "parts" / "channel.sp"}"',
                     sources.driver_spice([0], 0.0, "drive"), "Xchannel drive pad channel", "Xpad pad avddq 0 pad"])
    lines = [*tables.front_end(corner, pad, loads=False),
             *tables.bit_sources("vref_code", 6, code, corner.vdd),
             *tables.bit_sources("scale", 4, SCALE_CODE_DEFAULT, corner.vdd),
             ".control"]
    for symbol in PAD_SYMBOLS:
        lines += [f"alter vdrv_level dc = {symbol}", "op", "let pad_level = v(pad)", "let output = v(outp) - v(outn)",
                  f"echo LEVELS {symbol} $&pad_level $&output >> ctle_levels.txt"]
    lines += ["echo ANALYSIS_END DONE", ".endc"]
    return tables.deck_points(corner, "ctle_levels", lines, "LEVELS", 3)


def level_spacings(rows):
    """Upper and lower spacings of the CTLE's output levels (mV) and their difference over their mean (%), from
    rows of symbol, pad and output (volts) at the far end's levels -1, 0 and +1."""
    table = np.asarray(rows, float)
    if table.shape != (len(PAD_SYMBOLS), 3) or not np.all(np.isfinite(table)):
        raise BenchError("the CTLE's level rows are missing or garbled")
    if list(table[:, 0]) != list(PAD_SYMBOLS):
        raise BenchError(f"the CTLE's level rows hold symbols {list(table[:, 0])}, not {list(PAD_SYMBOLS)}")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("the pad does not rise through the far end's three levels")
    lower, upper = np.diff(table[:, 2]) * 1e3
    if not (lower > 0 and upper > 0):
        raise BenchError(f"the CTLE's output does not rise through the pad's levels (spacings {lower:.2f} and "
                         f"{upper:.2f} mV)")
    return {"upper_spacing_mv": upper, "lower_spacing_mv": lower,
            "spacing_mismatch_pct": 100 * (upper - lower) / ((upper + lower) / 2)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder for every deck, log and the figures")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--wire", type=float, required=True, help="wire-load factor, 1 or 2")
    options = parser.parse_args(arguments)
    started = cpu_seconds()
    (options.folder / "figures.txt").unlink(missing_ok=True)
    try:
        corner = hand_corner.corner_at(options.corner, options.folder.resolve(), options.wire)
        corner.seed = LANE_SEED
        figures = {"mismatch_seed": LANE_SEED, **measure_level_spacings(corner)}
    except BenchError as error:
        print(f"ctle_levels_bench: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = cpu_seconds() - started
    hand_corner.write_figures(options.folder, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
