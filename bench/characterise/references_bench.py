#!/usr/bin/env python3
"""Block bench for the references: vref against code, threshold spacing against scale and zero, vref against the
pad's mid level, power."""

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

SCALES = (0, SCALE_CODE_DEFAULT, tables.SCALES - 1)
SCALE_NAMES = {0: "threshold_scale0_mv", SCALE_CODE_DEFAULT: "threshold_default_mv",
               tables.SCALES - 1: f"threshold_scale{tables.SCALES - 1}_mv"}


def own_supplies(lines, corner):
    """The front end with the references on supplies of their own, so that their power can be read."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xref"]]
    if len(found) != 1:
        raise BenchError("the front end does not place the references exactly once")
    words = lines[found[0]].split()
    if words[1] != "avddq" or words[-3:] != ["avdd", "0", "references"]:
        raise BenchError(f"the references' instance has moved its supplies: {lines[found[0]]!r}")
    words[1], words[-3] = "ref_vddq", "ref_vdd"
    return [*lines[:found[0]], " ".join(words), *lines[found[0] + 1:],
            f"Vref_vdd ref_vdd 0 {corner.vdd}", f"Vref_vddq ref_vddq 0 {corner.vddq}"]


def reference_points(corner, name, pad, settings):
    """vref, vthp - vthn, the references' own power and the whole front end's power at each (vref code, scale, zero)
    of `settings`, each from its own operating point in one deck, the pad held at `pad` volts.

    The slicers are left out, as in the lane's tables, but the routes to them and the CTLE stay. The slicers' inputs
    draw no DC current, and a deck with them took about seven times the CPU at ss_hot for the same vref and thresholds
    (within 2 nV), though vref with `zero` set read 0.07 mV higher."""
    settings = [(int(code), int(scale), int(zero)) for code, scale, zero in settings]
    lines = own_supplies(tables.front_end(corner, f"Vpad pad 0 {pad:.6g}", loads=False), corner)
    first_code, first_scale, _ = settings[0]
    lines += [*tables.bit_sources("vref_code", 6, first_code, corner.vdd),
              *tables.bit_sources("scale", 4, first_scale, corner.vdd), ".control"]

    previous = settings[0][:2]
    for code, scale, zero in settings:
        for source, width, now, before in [("vref_code", 6, code, previous[0]), ("scale", 4, scale, previous[1])]:
            lines += [f"alter V{source}{bit} dc = {corner.vdd if (now >> bit) & 1 else 0}"
                      for bit in range(width) if ((now ^ before) >> bit) & 1]
        previous = (code, scale)
        lines += [f"alter Vzero dc = {corner.vdd if zero else 0}", "op",
                  "let vref_level = v(vref)", "let threshold = v(vthp) - v(vthn)",
                  f"let own = -({corner.vdd} * i(Vref_vdd) + {corner.vddq} * i(Vref_vddq))",
                  f"let whole = own - ({corner.vdd} * i(Vvdd) + {corner.vddq} * i(Vvddq))",
                  f"echo REFERENCES {code} {scale} {zero} $&vref_level $&threshold $&own $&whole >> {name}.txt"]
    lines += ["echo ANALYSIS_END DONE", ".endc"]
    return checked_points(tables.deck_points(corner, name, lines, "REFERENCES", 7), settings, name)


def checked_points(rows, settings, name):
    """The deck's rows as vref, threshold and the references' power, one entry a setting.

    The rows must follow the settings in order. Every operating point must draw positive power in the references,
    and the whole front end within a factor SWEEP_POWER_RATIO of the deck's median, because a point that fell back
    to gmin stepping can return megaamps in a supply."""
    table = np.asarray(rows, float)
    if table.ndim != 2 or table.shape[1] != 7 or not np.all(np.isfinite(table)):
        raise BenchError(f"the {name} deck's points are garbled")
    if [tuple(int(value) for value in row[:3]) for row in table] != list(settings):
        raise BenchError(f"the {name} deck wrote {len(table)} points, not its {len(settings)} settings in order")
    own, whole = table[:, 5], table[:, 6]
    median = np.median(whole)
    outside = np.flatnonzero(~((whole > median / tables.SWEEP_POWER_RATIO) & (whole < median * tables.SWEEP_POWER_RATIO))
                             | ~(own > 0))
    if not median > 0 or outside.size:
        worst = int(outside[0]) if outside.size else 0
        code, scale, zero = settings[worst]
        raise BenchError(f"{name}: the operating point at vref code {code}, scale {scale}, zero {zero} draws "
                         f"{own[worst] * 1e3:.3f} mW in the references and {whole[worst] * 1e3:.3f} mW in the front end "
                         f"against a median of {median * 1e3:.3f} mW")
    return table[:, 3], table[:, 4], own


def vref_figures(vref, vddq):
    """vref at the first and last codes as percentages of VDDQ, its smallest and largest steps (mV) and whether it
    rises at every step."""
    vref = np.asarray(vref, float)
    if vref.shape != (CODES,) or not np.all(np.isfinite(vref)):
        raise BenchError(f"the vref table must hold {CODES} finite values")
    if not vddq > 0:
        raise BenchError(f"VDDQ of {vddq} V cannot scale vref")
    steps = np.diff(vref) * 1e3
    return {"vref_code0_vddq_pct": 100 * vref[0] / vddq, f"vref_code{CODES - 1}_vddq_pct": 100 * vref[-1] / vddq,
            "vref_step_min_mv": float(steps.min()), "vref_step_max_mv": float(steps.max()),
            "vref_monotonic": int(np.all(steps > 0))}


def trained_code(vref, mid):
    """The code that training settles on: the tables' nearest code while vref rises with the code, otherwise the
    nearest of all codes, the lower one on a tie."""
    vref = np.asarray(vref, float)
    if vref.shape == (CODES,) and np.all(np.isfinite(vref)) and np.all(np.diff(vref) > 0):
        return tables.nearest_vref_code(vref, mid)
    if vref.shape != (CODES,) or not np.all(np.isfinite(vref)) or not np.isfinite(mid):
        raise BenchError("the vref table or the pad's mid level is missing or garbled")
    distance = np.abs(vref - mid)
    return int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])


def bench_references(corner):
    """Every figure of the references at one corner, nominal devices."""
    mid = tables.measure_pad_level(corner)
    vref, _, power = reference_points(corner, "references_codes", mid,
                                      [(code, SCALE_CODE_DEFAULT, 0) for code in range(CODES)])
    code = trained_code(vref, mid)
    settings = [(code, scale, 0) for scale in SCALES] + [(code, SCALE_CODE_DEFAULT, 1)]
    _, thresholds, trained_power = reference_points(corner, "references_scales", mid, settings)

    figures = {"pad_mid_mv": mid * 1e3, **vref_figures(vref, corner.vddq), "trained_vref_code": code,
               "vref_minus_mid_mv": (vref[code] - mid) * 1e3}
    figures.update({SCALE_NAMES[scale]: thresholds[index] * 1e3 for index, scale in enumerate(SCALES)})
    figures["threshold_zero_mv"] = thresholds[-1] * 1e3
    figures["power_uw"] = trained_power[SCALES.index(SCALE_CODE_DEFAULT)] * 1e6
    figures["power_max_uw"] = max(power.max(), trained_power.max()) * 1e6
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder for every deck, log and the figures")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--wire", type=float, required=True, help="wire-load factor, 1 or 2")
    options = parser.parse_args(arguments)
    started = cpu_seconds()
    (options.folder / "figures.txt").unlink(missing_ok=True)
    try:
        corner = hand_corner.corner_at(options.corner, options.folder, options.wire)
        figures = bench_references(corner)
    except BenchError as error:
        print(f"references_bench: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = cpu_seconds() - started
    hand_corner.write_figures(options.folder, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
