#!/usr/bin/env python3
"""Pomtra's budgets as short equations, each term beside the figure a run measured for it.

    python3 model/budget.py FIGURES.json      (written by the model bench)
    python3 model/budget.py                   (the budgets alone)
"""

import json
import math
import sys
from pathlib import Path

UI_PS = 125.0
WORD_NS = 2.0
CODES = 64
Q = 6.0                      # 1e-9
RJ_PS = 1.0
NOISE_MV = 1.5
BIT_RATE = 12e9
OUTER_SHARE = 0.266          # usable boundaries, PRBS under the 3-bit map
LONGEST_RUN_PRBS15 = 27


def rows_vertical(measured):
    """Each half-eye at the CTLE output gives up these terms to the slicers, slow corners."""
    terms = [
        ("residual offset after trim", 8.0, measured.get("residual_max_mv"), "model, trained trims on the corner's tables"),
        ("vref after training", 2.0, measured.get("vref_error_mv"), "model, trained vref_code"),
        ("threshold placement", 3.0, None, "lane bench (threshold rows)"),
        ("kickback", 3.0, None, "slicer bench"),
        ("noise, Q x 1.5 mV rms", Q * NOISE_MV, None, "budget only: ngspice's devices are silent in transient"),
    ]
    return terms, sum(budget for _, budget, _, _ in terms)


def rows_horizontal(measured, tables):
    """The eye's width at 34 mV must hold the loop's error, random jitter, clock errors and the aperture."""
    errors = []
    if "data_to_edge_min_ps" in tables:
        quarter = 250.0 / 4
        errors += [abs(tables["data_to_edge_min_ps"] - quarter), abs(tables["data_to_edge_max_ps"] - quarter)]
    if "pi_spacing_error_ps" in tables:
        errors.append(abs(tables["pi_spacing_error_ps"]))
    duty = max(errors) if errors else None
    terms = [
        ("loop at rest, peak", 6.0, measured.get("loop_error_rest_ps"), "model, PRBS31, loop at rest"),
        ("loop at 1 UIpp, 2 MHz, peak", 13.0, measured.get("loop_error_2mhz_at_row_ps"), "model, PRBS31, 10 periods"),
        ("random jitter, Q x 1 ps", Q * RJ_PS, Q * RJ_PS, "specification's allowance"),
        ("duty cycle and data to edge", 4.0, duty, "interpolator table, each clock against its quarter period"),
        ("aperture", 4.0, None, "slicer bench"),
    ]
    return terms, 2 * sum(budget for _, budget, _, _ in terms[1:])


def rows_loop(measured, tables):
    step = 250.0 / CODES
    slew = step / WORD_NS
    rows = [
        ("code step, mean (ps)", step, tables.get("pi_step_min_ps"), "smallest step of the interpolator table"),
        ("slew, one code a word (ps/ns)", slew,
         tables["pi_step_min_ps"] / WORD_NS if "pi_step_min_ps" in tables else None, "from the smallest step"),
        ("1 UIpp at 2 MHz needs (ps/ns)", math.pi * 2e6 * UI_PS * 1e-9, None, "pi f A"),
        ("0.15 UIpp at 100 MHz needs (ps/ns)", math.pi * 100e6 * 0.15 * UI_PS * 1e-9, None, "pi f A"),
        ("usable boundaries a word", 16 * OUTER_SHARE, None, "outer-level transitions"),
        ("longest run without one, PRBS15", LONGEST_RUN_PRBS15, measured.get("longrun_boundaries"), "model long run"),
    ]
    return rows


def rows_energy():
    blocks = [("CTLE", 1.5), ("references and bias", 0.4), ("six slicers", 0.4), ("wck_rx", 1.5),
              ("interpolator", 2.0), ("clock buffers", 1.5), ("demux", 0.6)]
    total = sum(power for _, power in blocks)
    return blocks, total, total * 1e-3 / BIT_RATE * 1e12


def show(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def report(record):
    measured = record.get("model", {})
    tables = record.get("tables", {})
    out = []
    if record:
        out.append(f"Budgets with the figures of the model bench at {record.get('corner', '?')}")
    out.append("")
    out.append("Vertical: these terms come off each half of the smaller eye at the CTLE output (60 mV aimed, 30 mV limit)")
    terms, total = rows_vertical(measured)
    for name, budget, value, source in terms:
        out.append(f"  {name:34s} {budget:6.2f} mV   measured {show(value):>7s}   {source}")
    out.append(f"  {'sum a half-eye':34s} {total:6.2f} mV")

    out.append("")
    out.append("Horizontal: loop + jitter + clock errors + aperture on each side of the eye, UI 125 ps")
    terms, total = rows_horizontal(measured, tables)
    for name, budget, value, source in terms:
        out.append(f"  {name:34s} {budget:6.2f} ps   measured {show(value):>7s}   {source}")
    out.append(f"  {'width used at 2 MHz, both sides':34s} {total:6.2f} ps = {total / UI_PS:.2f} UI of the 0.5 UI aimed")

    out.append("")
    out.append("Loop: one code a word at most, so the slew is the step over 2 ns")
    for name, budget, value, source in rows_loop(measured, tables):
        out.append(f"  {name:34s} {budget:8.3f}   measured {show(value, 3):>8s}   {source}")
    for label in ("2mhz", "100mhz"):
        key = f"jtol_{label}_uipp"
        if key in measured:
            out.append(f"  tolerance at {label:6s} (UIpp)            {measured[key]:8.3f}   model estimate, Q = 6 at 1 ps rms")

    out.append("")
    blocks, total, energy = rows_energy()
    out.append("Energy at 12 Gb/s: sum of block powers / bit rate (1.0 pJ/bit limit)")
    for name, power in blocks:
        out.append(f"  {name:34s} {power:6.2f} mW")
    out.append(f"  {'sum':34s} {total:6.2f} mW = {energy:.2f} pJ/bit aimed; the lane bench measures the transistors")
    return "\n".join(out)


def main(arguments):
    record = {}
    if arguments:
        path = Path(arguments[0])
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"budget.py: cannot read {path}: {error}", file=sys.stderr)
            return 1
        if not isinstance(record, dict) or not isinstance(record.get("model"), dict):
            print(f"budget.py: {path} holds no model figures", file=sys.stderr)
            return 1
    print(report(record))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
