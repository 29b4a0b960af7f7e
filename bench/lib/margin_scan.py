"""The smaller eye opening against the data sampling phase, read at the loop's own phase, for a lane run folder."""

import json
import re
import zipfile
from pathlib import Path

import numpy as np

from lib.common import NUMBER, BenchError
from lib.lane_constants import UI
from lib.measurements import checked_pattern, checked_waveform, eye_middle, eye_openings, inner_levels

SKIP = 16
STEP = 1e-12
CLOCKS = ("ckd", "ckdb")
EYE_ARRAYS = ("time", "signal", "symbols", "t_first", "model_time", "model_signal")
LANE_FIGURES = ("eye_middle_ps", "loop_phase_ckd_ps", "loop_phase_ckdb_ps", "loop_opening_mv")
# eye_middle_ps is printed from the same eye.npz on a 1 ps grid
MIDDLE_TOLERANCE = 0.5e-12
WIRE = re.compile(rf"^\.param\s+wire\s*=\s*({NUMBER})\s*$", re.M | re.I)
EYE_LOOP = re.compile(rf"^EYE_LOOP ckd_ps=({NUMBER}) ckdb_ps=({NUMBER}) decisions=(\d+) code_low=(-?\d+) "
                      r"code_high=(-?\d+)$")


def opening_scan(times, signal, symbols, t_first, phases, skip=SKIP):
    """Upper and lower inner openings at each phase (seconds after every symbol's launch, symbol k launched at
    t_first + k * UI), over the symbols from `skip` on whose every phase lies inside the waveform."""
    times, signal = checked_waveform(times, signal, "opening scan")
    symbols = checked_pattern(symbols, "opening scan")
    try:
        phases = np.asarray(phases, float)
        t_first = float(t_first)
    except (TypeError, ValueError):
        raise BenchError("opening scan: phases or first launch garbled") from None
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)) or not np.isfinite(t_first):
        raise BenchError("opening scan: phases or first launch garbled")

    launch = t_first + np.arange(symbols.size) * UI
    usable = np.arange(skip, symbols.size)
    usable = usable[(launch[usable] + phases.min() >= times[0]) & (launch[usable] + phases.max() <= times[-1])]
    if usable.size < 16:
        raise BenchError(f"opening scan: only {usable.size} symbols lie inside the waveform at every phase")
    levels = symbols[usable]
    if not {-1, 0, 1} <= set(levels.tolist()):
        raise BenchError("opening scan: the pattern lacks one of the three levels")

    upper = np.empty(phases.size)
    lower = np.empty(phases.size)
    for index, phase in enumerate(phases):
        top, mid_high, mid_low, bottom = inner_levels(np.interp(launch[usable] + phase, times, signal), levels)
        upper[index] = top - mid_high
        lower[index] = mid_low - bottom
    return upper, lower


def wrap_phase(phase, middle):
    """The phase moved by whole UI into the UI centred on the eye's middle, as the loop's symbol assignment takes it."""
    if not np.isfinite(phase) or not np.isfinite(middle):
        raise BenchError("a phase or eye middle is not a number")
    return float(middle - UI / 2 + np.mod(phase - middle + UI / 2, UI))


def opening_at(phases, opening, phase):
    """The opening at one phase, interpolated on the scan. A phase off the scan has no opening."""
    phases, opening = np.asarray(phases, float), np.asarray(opening, float)
    if phases.size < 2 or phases.shape != opening.shape or np.any(np.diff(phases) <= 0):
        raise BenchError("opening at a phase: phases and openings do not pair up")
    if not np.isfinite(phase) or not phases[0] <= phase <= phases[-1]:
        raise BenchError(f"opening at a phase: {phase * 1e12:.1f} ps lies outside the scan "
                         f"({phases[0] * 1e12:.1f} to {phases[-1] * 1e12:.1f} ps)")
    return float(np.interp(phase, phases, opening))


# ---------------------------------------------------------------- a lane run folder

def parse_eye_loop(text):
    """The loop's mean phase of each data clock after the launch of the symbol it decides, in seconds, over the eye
    run's pattern, with the decisions counted and the code's walk (from the one EYE_LOOP line)."""
    found = [match for match in map(EYE_LOOP.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} EYE_LOOP lines, not one")
    ckd, ckdb, decisions, low, high = found[0].groups()
    loop = {"ckd": float(ckd) * 1e-12, "ckdb": float(ckdb) * 1e-12, "decisions": int(decisions),
            "code_low": int(low), "code_high": int(high)}
    if not all(np.isfinite([loop["ckd"], loop["ckdb"]])) or loop["decisions"] == 0:
        raise BenchError("the model's EYE_LOOP line holds no usable phase")
    return loop


def read_figures(path):
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("lane"), dict) or not isinstance(
            record.get("corner"), str):
        raise BenchError(f"{path} holds no corner or no lane figures")
    lane = record["lane"]
    for name in LANE_FIGURES:
        value = lane.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise BenchError(f"{path} lacks a usable {name}")
    return record["corner"], lane


def read_eye(path):
    try:
        with np.load(path) as data:
            missing = [name for name in EYE_ARRAYS if name not in data.files]
            if missing:
                raise BenchError(f"{path} lacks {', '.join(missing)}")
            arrays = {name: np.array(data[name]) for name in EYE_ARRAYS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if arrays["t_first"].size != 1:
        raise BenchError(f"{path}: t_first is not one number")
    return arrays


def read_wire(folder):
    """The wire-load factor from the run's SPICE header."""
    path = folder / "header.spice"
    if not path.is_file():
        raise BenchError(f"no header.spice in {folder} to read the wire load from")
    found = WIRE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{path} sets the wire load {len(found)} times, not once")
    return float(found[0])


def model_loop(folder, lane):
    """The model's loop phases after launch, from the lane's figures or else from the model's eye log."""
    if all(f"model_loop_phase_{clock}_ps" in lane for clock in CLOCKS):
        phases = {clock: lane[f"model_loop_phase_{clock}_ps"] for clock in CLOCKS}
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in phases.values()):
            raise BenchError(f"the model's loop phases in {folder / 'figures.json'} are not numbers")
        return {clock: value * 1e-12 for clock, value in phases.items()}
    log = folder / "model_eye.log"
    if not log.is_file():
        raise BenchError(f"{folder} holds no model loop phase: none in figures.json and no model_eye.log")
    try:
        loop = parse_eye_loop(log.read_text(errors="replace"))
    except BenchError as error:
        raise BenchError(f"{log}: {error}") from None
    return {clock: loop[clock] for clock in CLOCKS}


def side_scan(times, signal, symbols, t_first, loop, middle=None):
    """One waveform's scan over the UI centred on its eye's middle, with the opening at each clock's loop phase."""
    if middle is None:
        middle = eye_middle(*eye_openings(times, signal, symbols, t_first))
    phases = middle + np.arange(-UI / 2, UI / 2 + STEP / 2, STEP)
    upper, lower = opening_scan(times, signal, symbols, t_first, phases)
    smaller = np.minimum(upper, lower)
    phase = {clock: wrap_phase(loop[clock], middle) for clock in CLOCKS}
    at_loop = {clock: opening_at(phases, smaller, phase[clock]) for clock in CLOCKS}
    return {"phases": phases, "upper": upper, "lower": lower, "smaller": smaller, "middle": middle,
            "loop": phase, "at_loop": at_loop, "opening": min(at_loop.values())}


def scan_run(folder):
    """Transistors' and model's scans of one lane run folder, its corner and wire load."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no lane run folder {folder}")
    for name in ("eye.npz", "figures.json"):
        if not (folder / name).is_file():
            raise BenchError(f"no {name} in {folder}")
    corner, lane = read_figures(folder / "figures.json")
    eye = read_eye(folder / "eye.npz")
    t_first = float(eye["t_first"].ravel()[0])

    transistors_middle = eye_middle(*eye_openings(*checked_waveform(eye["time"], eye["signal"], "transistors"),
                                                  checked_pattern(eye["symbols"], "transistors"), t_first))
    if abs(transistors_middle - lane["eye_middle_ps"] * 1e-12) > MIDDLE_TOLERANCE:
        raise BenchError(f"{folder}: the eye's middle is {transistors_middle * 1e12:.1f} ps in eye.npz and "
                         f"{lane['eye_middle_ps']:.1f} ps in figures.json, so they are not from one run")
    transistors = side_scan(eye["time"], eye["signal"], eye["symbols"], t_first,
                            {clock: lane[f"loop_phase_{clock}_ps"] * 1e-12 for clock in CLOCKS},
                            transistors_middle)
    model = side_scan(*checked_waveform(eye["model_time"], eye["model_signal"], "model"), eye["symbols"], 0.0,
                      model_loop(folder, lane))
    return {"folder": folder, "corner": corner, "wire": read_wire(folder), "transistors": transistors,
            "model": model, "lane_loop_opening": lane["loop_opening_mv"] * 1e-3}


def scan_pair(wire1_folder, wire2_folder):
    """Both wire loads of one corner, wire 1 first."""
    pair = [scan_run(wire1_folder), scan_run(wire2_folder)]
    if pair[0]["corner"] != pair[1]["corner"]:
        raise BenchError(f"{wire1_folder} is at {pair[0]['corner']} and {wire2_folder} at {pair[1]['corner']}")
    if [run["wire"] for run in pair] != [1.0, 2.0]:
        raise BenchError(f"the folders are at wire {pair[0]['wire']:g} and {pair[1]['wire']:g}, not 1 and 2")
    return pair


def pair_opening(pair):
    """The transistors' smallest opening at the loop's phase over both wire loads and both data clocks."""
    return min(run["transistors"]["opening"] for run in pair)


def pick_worst(pairs):
    """Index of the pair whose transistors have the smallest opening at the loop's phase (the first on a tie)."""
    if not pairs:
        raise BenchError("no folder pair to pick from")
    openings = [pair_opening(pair) for pair in pairs]
    return int(np.argmin(openings))
