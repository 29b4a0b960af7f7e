"""The logic's flow bench: rx_logic through the stock asap7 flow, and the figures of the flow's own reports."""

import json
import re
import subprocess
import sys
from pathlib import Path

from lib.common import NUMBER, BenchError, cpu_seconds

ROOT = Path(__file__).resolve().parents[2]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN_FOLDER = Path("asap7") / "rx_logic" / "base"

FAST_CLOCK = "ck2"
WORD_CLOCK = "wclk"
SLOW_CORNER = "WC"
FAST_CORNER = "BC"
CORNERS = (SLOW_CORNER, FAST_CORNER)

SECTION = re.compile(r"^== (?P<name>.+)$")
CLOCK = re.compile(rf"^(?P<name>\S+)\s+(?P<period>{NUMBER})\s+{NUMBER}\s+{NUMBER}(?:\s+\(generated\))?$")
SUMMARY_ROW = re.compile(rf"^(?P<start>\S+) \((?P<start_cell>[^)]*)\)\s+(?P<end>\S+) \((?P<end_cell>[^)]*)\)\s+"
                         rf"(?P<slack>{NUMBER})$")
SUMMARY_HEADER = re.compile(r"^Startpoint\s+Endpoint\s+Slack$")
ELECTRICAL_TITLE = re.compile(r"^max (slew|capacitance|fanout)$")
ELECTRICAL_HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$")
ELECTRICAL_ROW = re.compile(rf"^\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$")
RULE = re.compile(r"^-+$")
DERATE = re.compile(rf"^set_timing_derate\b(?P<options>(?:\s+-\w+)*)\s+(?P<factor>{NUMBER})(?:\s+\S.*)?$")
UNIT = re.compile(r"^(?P<quantity>[a-z]+) (?P<scale>1|10|100)(?P<prefix>[kmunpf]?)(?P<base>[A-Za-z]+)$")
PICOSECONDS = {"k": 1e15, "m": 1e9, "u": 1e6, "n": 1e3, "p": 1.0, "f": 1e-3, "": 1e12}

DRC_METRIC = "detailedroute__route__drc_errors"
CELL_METRIC = "finish__design__instance__count__stdcell"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"{path} is empty")
    return text


def split_sections(text):
    """The flow report's sections by name, each a list of its non-blank lines, up to the closing 'end' section."""
    sections, current = {}, None
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            current = match["name"]
            if current in sections:
                raise BenchError(f"the flow report has section '{current}' twice")
            sections[current] = []
        elif line.strip():
            if current is None:
                raise BenchError(f"the flow report has a line before its first section: {line.strip()[:80]}")
            sections[current].append(line.strip())
    if "end" not in sections:
        raise BenchError("the flow report stops before its 'end' section")
    return sections


def section(sections, name):
    if name not in sections:
        raise BenchError(f"the flow report has no section '{name}'")
    return sections[name]


def parse_time_unit(lines):
    """Picoseconds in one time unit of the reports, from report_units."""
    for line in lines:
        match = UNIT.match(line)
        if not match:
            raise BenchError(f"unread line in the units: {line[:80]}")
        if match["quantity"] == "time":
            if match["base"] != "s":
                raise BenchError(f"the time unit is not in seconds: {line}")
            return int(match["scale"]) * PICOSECONDS[match["prefix"]]
    raise BenchError("the flow report gives no time unit")


def parse_clocks(lines, unit_ps=1.0):
    """Clock periods in ps from report_clock_properties."""
    periods = {}
    for line in lines:
        if line.startswith("Clock") and "Period" in line or RULE.match(line):
            continue
        match = CLOCK.match(line)
        if not match:
            raise BenchError(f"unread line in the clock report: {line[:80]}")
        periods[match["name"]] = float(match["period"]) * unit_ps
    if not periods:
        raise BenchError("the clock report lists no clock")
    return periods


def parse_paths(lines, what, unit_ps=1.0):
    """Startpoint, endpoint and slack in ps of every path in a summary report, worst first."""
    paths = []
    for line in lines:
        if SUMMARY_HEADER.match(line) or RULE.match(line):
            continue
        match = SUMMARY_ROW.match(line)
        if not match:
            raise BenchError(f"unread line in the {what} paths: {line[:80]}")
        paths.append((match["start"], match["end"], float(match["slack"]) * unit_ps))
    if not paths:
        raise BenchError(f"the flow report lists no {what} path")
    return sorted(paths, key=lambda path: path[2])


def parse_electrical(lines, corner):
    """Slew, capacitance and fanout violators that report_check_types lists for one corner."""
    count = 0
    for line in lines:
        if ELECTRICAL_TITLE.match(line) or ELECTRICAL_HEADER.match(line) or RULE.match(line):
            continue
        if not ELECTRICAL_ROW.match(line):
            raise BenchError(f"unread line in the electrical checks at {corner}: {line[:80]}")
        count += 1
    return count


def parse_flow_report(text):
    """Periods, worst paths per corner and electrical violators from the flow's final report."""
    sections = split_sections(text)
    unit_ps = parse_time_unit(section(sections, "units"))
    result = {"periods": parse_clocks(section(sections, "clocks"), unit_ps), "setup": {}, "hold": {}, "electrical": {}}
    for corner in CORNERS:
        result["setup"][corner] = parse_paths(section(sections, f"setup {corner}"), f"setup {corner}", unit_ps)
        result["hold"][corner] = parse_paths(section(sections, f"hold {corner}"), f"hold {corner}", unit_ps)
        result["electrical"][corner] = parse_electrical(section(sections, f"electrical {corner}"), corner)
    return result


def parse_derate(sdc):
    """The on-chip derate in % that the final SDC applies, the smaller of its early and late sides."""
    early, late = [], []
    for line in sdc.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise BenchError(f"unread derate line in the final SDC: {line[:80]}")
        options, factor = match["options"].split(), float(match["factor"])
        if "-early" in options:
            early.append(factor)
        elif "-late" in options:
            late.append(factor)
        else:
            raise BenchError(f"derate line without -early or -late in the final SDC: {line[:80]}")
    if "create_clock" not in sdc:
        raise BenchError("the final SDC creates no clock")
    if not early or not late:
        return 0.0
    return round(min(1.0 - max(early), min(late) - 1.0) * 100.0, 3)


def metric(path, key):
    try:
        values = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    if key not in values:
        raise BenchError(f"{path} has no {key}")
    value = values[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise BenchError(f"{path} gives {key} = {value!r}")
    return value


def figures(run):
    """Every figure of the bench from a finished run folder."""
    run = Path(run)
    reports, results, logs = (run / kind / DESIGN_FOLDER for kind in ("reports", "results", "logs"))
    report = parse_flow_report(read_text(reports / "6_flow.rpt"))
    for clock in (FAST_CLOCK, WORD_CLOCK):
        if clock not in report["periods"]:
            raise BenchError(f"the flow report has no clock {clock}")
    drc = metric(logs / "5_2_route.json", DRC_METRIC)
    electrical = sum(report["electrical"].values())
    power = re.search(rf"^power_tt_mw = (?P<value>{NUMBER})$", read_text(reports / "6_power_tt.txt"), re.MULTILINE)
    if not power:
        raise BenchError(f"{reports / '6_power_tt.txt'} gives no power_tt_mw")
    return {
        "setup_slack_ps": report["setup"][SLOW_CORNER][0][2],
        "hold_slack_ps": report["hold"][FAST_CORNER][0][2],
        "setup_slack_fast_ps": report["setup"][FAST_CORNER][0][2],
        "hold_slack_slow_ps": report["hold"][SLOW_CORNER][0][2],
        "violations": drc + electrical,
        "drc_violations": drc,
        "electrical_violations": electrical,
        "derate_pct": parse_derate(read_text(results / "6_final.sdc")),
        "fast_clock_period_ps": report["periods"][FAST_CLOCK],
        "word_clock_period_ps": report["periods"][WORD_CLOCK],
        "cells": metric(logs / "6_report.json", CELL_METRIC),
        "power_tt_mw": float(power["value"]),
    }, report


def bench_flow(folder):
    started = cpu_seconds()
    folder = Path(folder)
    run = folder / "flow"
    done = subprocess.run(["bash", str(FLOW_SCRIPT), str(run)], cwd=folder, capture_output=True, text=True)
    (folder / "flow.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"the flow stopped with exit code {done.returncode}: {tail[0][:200]}")

    values, report = figures(run)
    for kind, corners in (("setup", report["setup"]), ("hold", report["hold"])):
        for corner, paths in corners.items():
            for start, end, slack in paths[:3]:
                print(f"flow {kind} {corner}: {slack:.1f} ps from {start} to {end}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu_seconds() - started:.1f}")
