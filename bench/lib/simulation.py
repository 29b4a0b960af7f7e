"""The corner that signoff hands a bench, the ngspice runner and the waveform reader."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lib import mismatch
from lib.common import BenchError
from lib.corners import spiceinit


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddq: float
    temp: float
    rfac: float
    cfac: float
    wire: float
    header: Path
    netlist: Path
    folder: Path
    # mismatch seed of every deck, None for the schematic as drawn
    seed: int | None = None


def corner_from_environment(environment):
    """The corner that signoff hands the bench. Every setting must be there: no setting has a default."""
    wanted = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP", "SIGNOFF_RFAC",
              "SIGNOFF_CFAC", "SIGNOFF_WIRE", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in wanted if not environment.get(name)]
    if missing:
        raise BenchError(f"missing corner setting {', '.join(missing)}; run the bench through signoff")
    numbers = {}
    for name in ["VDD", "VDDQ", "TEMP", "RFAC", "CFAC", "WIRE"]:
        text = environment[f"SIGNOFF_{name}"]
        try:
            numbers[name.lower()] = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from None
    paths = {}
    for name in ["HEADER", "NETLIST"]:
        path = Path(environment[f"SIGNOFF_{name}"])
        if not path.is_file():
            raise BenchError(f"SIGNOFF_{name} names no file: {path}")
        paths[name.lower()] = path
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR is not a folder: {folder}")
    return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"].lower(), folder=folder, **numbers, **paths)


# ---------------------------------------------------------------- simulation

INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.I | re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\b.*?^\.ends\b[^\n]*$", re.I | re.M | re.S)


def included(text, name):
    """The text with every quoted .include replaced by the file's own text, to any depth."""
    def insert(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise BenchError(f"deck {name} includes {path}, which does not exist")
        return included(path.read_text(), name)
    return INCLUDE.sub(insert, text)


def with_mismatch(corner, name, body):
    """The deck's netlist file and body with the corner's mismatch seed drawn on every transistor.

    Files of subcircuits that the netlist or the body includes, and subcircuits that the body defines, join the
    definitions. A deck that places the lane's blocks at its own top level, under the lane's instance names, is
    drawn as if they sat in Xlane."""
    definitions = [included(corner.netlist.read_text(), name)]
    definitions += [included(f'.include "{path}"', name) for path in INCLUDE.findall(body)]
    top = INCLUDE.sub("", body)
    own = SUBCIRCUIT.findall(top)
    definitions += own
    top = SUBCIRCUIT.sub("", top)
    place = "" if re.search(r"^xlane\s", top, re.I | re.M) else "xlane"
    result = mismatch.transform("\n".join(definitions), top, corner.seed, place=place)
    netlist = corner.folder / f"{name}_cells.spice"
    netlist.write_text(f"* {name}: the netlist with mismatch seed {corner.seed} (bench/lib/mismatch.py)\n"
                       + result.definitions)
    (corner.folder / f"{name}_draws.txt").write_text(result.draws_text())
    return netlist, result.top


def run_ngspice(corner, name, body, nominal=False, netlist=None):
    """Run one deck in the corner's folder; its log never reaches stdout.

    With a seed in the corner every transistor carries its mismatch draw, unless the deck asks for the nominal
    devices (a table of a block's shape that the lane's own offsets are added to). A deck that reruns another's
    circuit passes that deck's netlist, whose draws its body already names."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    if netlist is None:
        netlist = corner.netlist
        if corner.seed is not None and not nominal:
            netlist, body = with_mismatch(corner, name, body)
    deck.write_text(f"* Pomtra {name} at {corner.name}\n.include \"{corner.header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = corner.folder / ".spiceinit"
        text = spiceinit() + "set norefvalue\n"
        if not init.is_file() or init.read_text() != text:
            # Decks may run side by side in one folder: a half-written init file would lose the device models.
            draft = corner.folder / f".spiceinit.{os.getpid()}"
            draft.write_text(text)
            os.replace(draft, init)
        environment["SPICE_USERINIT_DIR"] = str(corner.folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                             r"Unable to open|^Undefined parameter|interrupted due to error", line)]
    if done.returncode != 0 or problems:
        first = problems[0].strip() if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice deck {name} failed: {first} (see {log})")
    if "ANALYSIS_END" not in text:
        raise BenchError(f"ngspice deck {name} stopped before the end of its analysis (see {log})")
    return text


def read_wrdata(path, names, stop=None):
    """Columns written by ngspice's wrdata with a single time scale and vector names, reaching `stop` if given."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"waveform file {path} is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {line[:60]!r}") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise BenchError(f"{path} has {table.shape[1] if table.ndim == 2 else 0} columns, expected {len(names) + 1}")
    if len(header) != len(names) + 1:
        raise BenchError(f"{path} header names {len(header) - 1} vectors, expected {len(names)}")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise BenchError(f"{path} time is not monotonic")
    if stop is not None and waves["time"][-1] < 0.999 * stop:
        raise BenchError(f"{path} ends at {waves['time'][-1]:.4g} s, before the analysis' stop at {stop:.4g} s")
    return waves
