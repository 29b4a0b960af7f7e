#!/usr/bin/env python3
"""The margin table: every margin at both wire loads and every corner, from the run folders of `make margins`."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import NUMBER, BenchError  # noqa: E402
from lib.corners import CORNERS  # noqa: E402

WIRES = (1, 2)
SIGNOFF_BENCHES = ("lane", "pi", "offset", "ctle")
BLOCK_BENCHES = ("demux", "slicer", "references", "ctle_levels")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
BEGIN = "<!-- margin table: written by bench/margins.py from a run of make margins; edit the generator, not this -->"
END = "<!-- end of margin table -->"


@dataclass
class Point:
    bench: str
    corner: str
    wire: int
    figures: dict
    problem: str = ""
    notes: tuple = ()
    commit: str = ""

    @property
    def measured(self):
        return not self.problem


def parse_figures(text, source):
    """Figures printed as `name = number`; other lines are the bench's messages and are returned apart."""
    figures, messages = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            if line.strip():
                messages.append(line.strip())
            continue
        name, value = match.groups()
        if re.fullmatch(NUMBER, value) or value.lower() in ("nan", "inf", "-inf"):
            figures[name] = float(value)
        elif re.fullmatch(r"[A-Za-z_]\w*", value):
            # a name beside a figure, such as the flop that sets the worst slack
            figures[name] = value
        else:
            raise BenchError(f"{source}: figure {name} is neither a number nor a name: {value!r}")
    return figures, messages


def figures_file(folder, bench):
    """The file that holds a point's figures: signoff's command log, or a block bench's own figures file."""
    if bench in SIGNOFF_BENCHES:
        logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
        if len(logs) != 1:
            raise BenchError(f"{folder} holds {len(logs)} command logs of bench {bench}, expected one")
        return logs[0]
    path = Path(folder) / "figures.txt"
    if not path.is_file():
        raise BenchError(f"{folder} has no figures.txt")
    return path


def last_line(path):
    path = Path(path)
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()] \
        if path.is_file() else []
    return lines[-1] if lines else f"{path} is missing or empty"


def point_commit(runs, name):
    """The commit a point ran on, as make margins records it before the point starts."""
    path = Path(runs) / f"{name}.commit"
    if not path.is_file():
        return ""
    words = path.read_text().split()
    if not words or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]) or words[1:] not in ([], ["dirty"]):
        raise BenchError(f"{path} does not hold a commit: {path.read_text().strip()!r}")
    return words[0] + (" with uncommitted changes" if words[1:] else "")


def read_point(runs, bench, corner, wire):
    """One point of the sweep. A point whose bench stopped keeps the figures it printed and says why it stopped;
    the bench's own messages (its standard error, which signoff keeps in the command log) are its notes."""
    name = f"{bench}-{corner}-{wire}"
    status_file = Path(runs) / f"{name}.status"
    if not status_file.is_file():
        return Point(bench, corner, wire, {}, problem="the point was never run to its end (no exit status)")
    commit = point_commit(runs, name)
    if not commit:
        raise BenchError(f"{name} has an exit status but no record of its commit")
    status = status_file.read_text().strip()
    if not re.fullmatch(r"\d+", status):
        raise BenchError(f"{status_file} holds no exit status: {status!r}")
    try:
        figures, messages = parse_figures(figures_file(Path(runs) / name, bench).read_text(), name)
    except BenchError as error:
        reason = last_line(Path(runs) / f"{name}.log")
        return Point(bench, corner, wire, {}, problem=f"{error}; its log ends: {reason}", commit=commit)
    if "cpu_seconds" not in figures:
        reason = messages[-1] if messages else last_line(Path(runs) / f"{name}.log")
        return Point(bench, corner, wire, figures, problem=f"the bench stopped before its last figure: {reason}",
                     commit=commit)
    notes = tuple(messages)
    if bench in BLOCK_BENCHES and status != "0":
        notes += (f"exit status {status}",)
    return Point(bench, corner, wire, figures, notes=notes, commit=commit)


def read_sweep(runs):
    """Every point of the sweep, keyed by bench, corner and wire load."""
    if not Path(runs).is_dir():
        raise BenchError(f"no sweep folder {runs}")
    return {(bench, corner, wire): read_point(runs, bench, corner, wire)
            for bench in SIGNOFF_BENCHES + BLOCK_BENCHES for corner in CORNERS for wire in WIRES}


# ---------------------------------------------------------------- margins and their budgets

@dataclass
class Margin:
    bench: str
    label: str
    unit: str
    value: object
    low: float | None = None
    high: float | None = None
    corners: tuple = tuple(CORNERS)
    digits: int = 1

    def of(self, figures):
        """The margin's value from a point's figures; a figure the bench did not print is missing, never zero."""
        if callable(self.value):
            return self.value(figures)
        if self.value not in figures:
            raise KeyError(self.value)
        return figures[self.value]

    def misses(self, value, corner):
        if corner not in self.corners or value is None or math.isnan(value):
            return False
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def budget(self):
        where = "" if len(self.corners) == len(CORNERS) else " at " + ", ".join(self.corners)
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                return f"within ±{self.high:g}{where}"
            return f"{self.low:g} to {self.high:g}{where}"
        if self.low is not None:
            return f"≥ {self.low:g}{where}"
        if self.high is not None:
            return f"≤ {self.high:g}{where}"
        return ""


def summed(*names):
    def add(figures):
        return sum(figures[name] for name in names)
    return add


SLICERS = [f"energy_slicer{slicer}_pj_per_bit" for slicer in range(6)]

MARGINS = [
    Margin("lane", "symbol errors", "", "symbol_errors", high=0, digits=0),
    Margin("lane", "symbols checked", "", "symbols_checked", low=86, digits=0),
    Margin("lane", "smaller eye height", "mV", "eye_height_mv", low=30),
    Margin("lane", "eye width", "UI", "eye_width_ui", low=0.3, digits=3),
    Margin("lane", "smaller opening at the loop's phase", "mV", "loop_opening_mv"),
    Margin("lane", "loop phase from the eye's middle", "ps", "loop_phase_error_ps"),
    Margin("lane", "model: smaller opening at its loop's phase", "mV", "model_loop_opening_mv"),
    Margin("lane", "model: loop phase from its eye's middle", "ps", "model_loop_phase_error_ps"),
    *[Margin("lane", f"slicer {slicer} ({name}) threshold minus its eye centre", "mV",
             f"slicer{slicer}_threshold_error_mv", low=-3, high=3)
      for slicer, name in enumerate(["even upper", "even lower", "odd upper", "odd lower"])],
    Margin("lane", "vref minus the pad's mid level", "mV", "vref_minus_pad_mid_mv", low=-2, high=2, digits=2),
    Margin("lane", "model's eye height error", "%", "model_eye_error_signed_pct", low=-20, high=20),
    Margin("lane", "energy, lane", "pJ/bit", "energy_pj_per_bit", high=1.0, digits=3),
    Margin("lane", "energy, CTLE", "pJ/bit", "energy_ctle_pj_per_bit", high=0.125, digits=3),
    Margin("lane", "energy, references and bias", "pJ/bit",
           summed("energy_references_pj_per_bit", "energy_bias_pj_per_bit"), high=0.033, digits=3),
    Margin("lane", "energy, six slicers", "pJ/bit", summed(*SLICERS), high=0.033, digits=3),
    Margin("lane", "energy, wck_rx", "pJ/bit", "energy_wck_rx_pj_per_bit", high=0.125, digits=3),
    Margin("lane", "energy, interpolator", "pJ/bit", "energy_pi_pj_per_bit", high=0.167, digits=3),
    Margin("lane", "energy, clock buffers", "pJ/bit", "energy_clkbuf_pj_per_bit", high=0.125, digits=3),
    Margin("lane", "energy, demux", "pJ/bit", "energy_demux_pj_per_bit", high=0.05, digits=3),
    Margin("offset", "worst offset before trim", "mV", "raw_worst_mv"),
    Margin("offset", "offset sigma before trim", "mV", "raw_sigma_mv"),
    Margin("offset", "worst residual after trim", "mV", "trimmed_mv", high=8),
    Margin("offset", "slicers beyond the trim's reach", "", "cal_fail_slicers", high=0, digits=0),
    Margin("pi", "largest step", "ps", "max_step_ps", high=6, digits=2),
    Margin("pi", "duty-cycle error", "ps", "duty_error_ps", low=-2, high=2),
    Margin("pi", "data-to-edge error", "ps", "data_to_edge_error_ps", low=-4, high=4),
    Margin("pi", "missing or extra edges", "", "edge_faults", high=0, digits=0),
    Margin("ctle", "peaking", "dB", "peaking_db", low=6.5, high=7.5, corners=("tt",), digits=2),
    Margin("ctle", "peak frequency", "GHz", "peak_ghz", digits=2),
    Margin("ctle", "DC gain from the far end's source", "dB", "dc_gain_db", digits=2),
    Margin("ctle_levels", "upper eye's level spacing", "mV", "upper_spacing_mv"),
    Margin("ctle_levels", "lower eye's level spacing", "mV", "lower_spacing_mv"),
    Margin("ctle_levels", "level spacing mismatch", "%", "spacing_mismatch_pct", low=-10, high=10),
    Margin("slicer", "trim reach below code 64", "mV", "trim_range_below_mv", high=-60),
    Margin("slicer", "trim reach above code 64", "mV", "trim_range_above_mv", low=60),
    Margin("slicer", "trim step, mean", "mV", "trim_step_mean_mv", digits=2),
    Margin("slicer", "trim step, largest", "mV", "trim_step_max_mv", high=2, digits=2),
    Margin("slicer", "trim monotonic", "", "trim_monotonic", low=1, digits=0),
    Margin("slicer", "trip's move with the previous decision", "mV", "decision_memory_mv", digits=2),
    Margin("slicer", "clock-to-q, 10 mV in", "ps", "clock_to_q_10mv_ps", high=45, corners=("ss_hot", "ss_cold")),
    Margin("slicer", "clock-to-q, 0.1 mV in", "ps", "clock_to_q_0p1mv_ps"),
    Margin("slicer", "aperture, 10 to 90 %", "ps", "aperture_ps", high=4, digits=2),
    Margin("slicer", "kickback, differential peak at the CTLE output", "mV", "kickback_peak_mv", high=3, digits=2),
    Margin("slicer", "kickback left at the lane's sampling instants", "mV", "kickback_instants_mv", digits=2),
    Margin("slicer", "power at 4 GHz", "uW", "power_uw", high=60),
    Margin("demux", "worst setup slack beyond 25 ps", "ps", "setup_slack_ps", low=0),
    Margin("demux", "worst hold slack beyond 25 ps", "ps", "hold_slack_ps", low=0),
    Margin("demux", "q valid before the rising ck2", "ps", "q_valid_before_ck2_ps", low=150),
    Margin("demux", "q valid after the rising ck2", "ps", "q_valid_after_ck2_ps", low=150),
    Margin("demux", "bits against the slicers' own decisions, wrong", "", "bits_disagreeing", high=0, digits=0),
    Margin("demux", "bits compared", "", "bits_compared", digits=0),
    Margin("demux", "edge slicer's clock-to-q at 0.1 mV, longest", "ps", "slicer_clock_to_q_edge_max_ps"),
    Margin("demux", "power", "uW", "demux_power_uw", high=600, digits=0),
    Margin("references", "vref at code 0", "% VDDQ", "vref_code0_vddq_pct", digits=2),
    Margin("references", "vref at code 63", "% VDDQ", "vref_code63_vddq_pct", digits=2),
    Margin("references", "vref step, smallest", "mV", "vref_step_min_mv", digits=3),
    Margin("references", "vref step, largest", "mV", "vref_step_max_mv", digits=3),
    Margin("references", "vref monotonic", "", "vref_monotonic", low=1, digits=0),
    Margin("references", "vref minus the pad's mid level, nearest code", "mV", "vref_minus_mid_mv",
           low=-2, high=2, digits=2),
    Margin("references", "vthp - vthn at scale 0", "mV", "threshold_scale0_mv"),
    Margin("references", "vthp - vthn at the default scale", "mV", "threshold_default_mv"),
    Margin("references", "vthp - vthn at scale 15", "mV", "threshold_scale15_mv"),
    Margin("references", "vthp - vthn with zero set", "mV", "threshold_zero_mv", digits=4),
    Margin("references", "power", "uW", "power_uw", high=300, digits=0),
]


def cpu_margin(bench):
    return Margin(bench, "CPU", "s", "cpu_seconds", digits=0)


def formatted(value, digits):
    if math.isnan(value):
        return "nan"
    return f"{value:.{digits}f}"


def cell(margin, corner, points):
    """Both wire loads and the change, the figure in bold where it misses its budget. A point whose bench gave no
    figures reads `failed`; a figure that a complete point did not print reads `missing`."""
    values = []
    for wire in WIRES:
        point = points[(margin.bench, corner, wire)]
        try:
            value = margin.of(point.figures)
            text = formatted(value, margin.digits)
        except KeyError:
            value, text = None, "missing" if point.measured else "failed"
        if margin.misses(value, corner):
            text = f"**{text}**"
        values.append((value, text))
    (first, first_text), (second, second_text) = values
    change = ""
    if first is not None and second is not None:
        step = round(second - first, margin.digits)
        change = " (0)" if step == 0 else f" ({step:+.{margin.digits}f})"
    return f"{first_text} / {second_text}{change}"


def misses(points, margins=MARGINS):
    """Every margin that misses its budget, at its corner and wire load, with its figure."""
    found = []
    for margin in margins:
        for corner in CORNERS:
            for wire in WIRES:
                try:
                    value = margin.of(points[(margin.bench, corner, wire)].figures)
                except KeyError:
                    continue
                if margin.misses(value, corner):
                    found.append((margin, corner, wire, value))
    return found


SOURCES = {
    "lane": "the trained lane bench (`lane`), transistors with seed-1 mismatch on codes trained on the model",
    "offset": "the offset bench (`offset`), 48 slicers a corner with seeds 1 to 8",
    "pi": "the interpolator bench (`pi`), seed-1 mismatch",
    "ctle": "the CTLE bench (`ctle`), seed-1 mismatch, in the lane's loading",
    "ctle_levels": "the CTLE's level spacings at DC, seed-1 mismatch, the pad at the far end's three levels through "
                   "the channel, vref at the code nearest the pad's mid level",
    "slicer": "the slicer's block bench, nominal devices, lane loads, input at the CTLE output's common mode",
    "demux": "the slicer-and-demux block bench, transistor slicers and demux with seed-1 mismatch, edge inputs of "
             "0.1 mV on each edge slicer's own trip",
    "references": "the references' block bench, nominal devices, at the code nearest the pad's mid level",
}


def table(points, run, margins=MARGINS):
    """The datasheet's margin table with its caption, failed points and the benches' own messages."""
    benches = []
    for margin in margins:
        if margin.bench not in benches:
            benches.append(margin.bench)
    commits = sorted({point.commit for point in points.values() if point.commit and point.bench in benches})
    run = f"{run} on commit {commits[0]}" if len(commits) == 1 else f"{run} on commits {', '.join(commits)} " \
        "(each bench's commit is named in its heading)"
    lines = [BEGIN, "",
             f"Every figure below comes from {run}, on the schematic with estimated wire loads. Each cell gives "
             "the figure at `wire = 1` and at `wire = 2`, with the change in brackets. A figure in bold misses "
             "its budget, and `failed` marks a point whose bench gave no figure.", ""]
    lines.append("| margin | unit | budget | " + " | ".join(CORNERS) + " |")
    lines.append("| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " |")
    for bench in benches:
        group = [margin for margin in margins if margin.bench == bench] + [cpu_margin(bench)]
        heading = SOURCES.get(bench, bench)
        own = sorted({point.commit for point in points.values() if point.bench == bench and point.commit})
        if len(commits) > 1 and own:
            heading += f", commit {', '.join(own)}"
        lines.append(f"| *{heading}* | | | " + " | ".join("" for _ in CORNERS) + " |")
        for margin in group:
            cells = " | ".join(cell(margin, corner, points) for corner in CORNERS)
            lines.append(f"| {margin.label} | {margin.unit} | {margin.budget()} | {cells} |")
    stopped = [point for point in points.values() if not point.measured and point.bench in benches]
    if stopped:
        lines += ["", "Points that gave no complete set of figures:", ""]
        for point in stopped:
            lines.append(f"- {point.bench} at {point.corner}, wire {point.wire}: {point.problem}")
    noted = [point for point in points.values() if point.notes and point.bench in benches]
    if noted:
        lines += ["", "What the benches reported beside their figures:", ""]
        for point in noted:
            lines.append(f"- {point.bench} at {point.corner}, wire {point.wire}: {'; '.join(point.notes)}")
    lines += ["", END]
    return "\n".join(lines)


def insert(datasheet, text):
    """The datasheet with its margin table replaced; the markers must be there exactly once each."""
    content = Path(datasheet).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise BenchError(f"{datasheet} must hold the margin table's two markers once each, in order")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    Path(datasheet).write_text(head + text + tail)


def run_name(runs):
    """The sweep's own record of the day it started, written by make margins before its first point."""
    path = Path(runs) / "run.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the sweep's date is unknown")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", text):
        raise BenchError(f"{path} does not hold the sweep's date: {text!r}")
    return f"the run of `make margins` of {text}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes the margin table from a sweep's run folders.")
    parser.add_argument("runs", type=Path, help="the sweep's folder (make margins: build/margins)")
    parser.add_argument("--datasheet", type=Path, help="datasheet whose margin table is replaced")
    parser.add_argument("--run", help="the words that name the run in the caption, in place of run.txt")
    options = parser.parse_args(arguments)
    try:
        points = read_sweep(options.runs)
        text = table(points, options.run or run_name(options.runs))
        if options.datasheet:
            insert(options.datasheet, text)
        else:
            print(text)
    except BenchError as error:
        print(f"margins.py: {error}", file=sys.stderr)
        return 1
    for margin, corner, wire, value in misses(points):
        print(f"missed: {margin.bench} {margin.label} at {corner} wire {wire}: {value:.4g} {margin.unit} "
              f"against {margin.budget()}")
    stopped = sum(not point.measured for point in points.values())
    print(f"{len(points) - stopped} of {len(points)} points complete")
    return 0


if __name__ == "__main__":
    sys.exit(main())
