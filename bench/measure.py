#!/usr/bin/env python3
"""Pomtra command benches: python3 bench/measure.py BENCH (run by signoff in its own run folder)."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import mismatch  # noqa: E402
import rtl_bench  # noqa: E402
import sources  # noqa: E402
from corners import spiceinit  # noqa: E402
from common import BenchError, compile_run, cpu_seconds  # noqa: E402,F401

UI = 125e-12
WCK_PERIOD = 250e-12
WORD_SYMBOLS = 16
LANE_WORDS = 12
CODES = 64

# Bench timing: every deck launches symbol 0 and WCK phase 0 at these instants.
T_SYMBOL0 = 400e-12
T_WCK0 = 50e-12
T_RESET = 600e-12

# Design defaults of the register file, before training exists
TRIM_ZERO = 64
VREF_CODE_DEFAULT = 32
SCALE_CODE_DEFAULT = 9
LOOP_THRESHOLD = 2
# A boundary whose CTLE output changes sign within this time of its edge slicer's fitted sampling instant is too
# close to call: 4 ps of aperture and about 2 ps of spread in a StrongARM's decision time with its input's history.
APERTURE = 6e-12
EDGE_MARGIN = 10e-3
# Stops a few ps off the symbol grid: a stop on it ended some runs with "Timestep too small".
STOP_SKEW = 7.3e-12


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
    netlist.write_text(f"* {name}: the netlist with mismatch seed {corner.seed} (bench/mismatch.py)\n"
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


def control_sources(vdd, start_code_sel=None, vref_code=VREF_CODE_DEFAULT, scale_code=SCALE_CODE_DEFAULT, park=0, zero=0):
    """Static register bits as DC sources at CMOS levels."""
    lines = []

    def bit(net, value):
        lines.append(f"V{net} {net} 0 {vdd if value else 0}")

    for index in range(6):
        bit(f"vref_code{index}", (vref_code >> index) & 1)
    for index in range(4):
        bit(f"scale{index}", (scale_code >> index) & 1)
    for slicer in range(6):
        for index in range(7):
            bit(f"trim{slicer}_{index}", (TRIM_ZERO >> index) & 1)
    bit("park", park)
    bit("zero", zero)
    if start_code_sel is not None:
        for index in range(32):
            bit(f"sel{index}", (start_code_sel >> index) & 1)
    return "\n".join(lines)


def lane_instance():
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    vref = " ".join(f"vref_code{index}" for index in range(5, -1, -1))
    scale = " ".join(f"scale{index}" for index in range(3, -1, -1))
    trims = " ".join(f"trim{slicer}_{index}" for slicer in range(6) for index in range(6, -1, -1))
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    return (f"Xlane pad wck0 wck90 wck180 wck270 iref {sel} rstn park zero {vref} {scale} {trims} {q} ck2 avdd avddq 0 lane")


def sel_from_code(code):
    """The registered unit-select bus for an interpolator code, as the logic decodes it."""
    gray = [0b00, 0b01, 0b11, 0b10]
    quadrant, rest = divmod(code % CODES, 16)
    word = 0
    for unit in range(16):
        phase = (quadrant + (1 if unit < rest else 0)) % 4
        word |= gray[phase] << (2 * unit)
    return word


# ---------------------------------------------------------------- timing tables from transistors

def measure_pulse(corner, symbols_before=24, symbols_after=24):
    """Pulse response of one +1 symbol through driver, channel, pad and CTLE, against the all-mid pattern."""
    total = symbols_before + 1 + symbols_after
    stop = T_SYMBOL0 + total * UI + STOP_SKEW
    waves = {}
    # the pattern runs two symbols past the stop so that no driver corner lands on the last time point
    for label, pattern in [("mid", [0] * (total + 2)), ("pulse", [0] * symbols_before + [1] + [0] * (symbols_after + 2))]:
        body = "\n".join([
            ".include \"" + str(ROOT / "bench" / "channel.sp") + "\"",
            f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
            sources.driver_spice(pattern, T_SYMBOL0, "drive"),
            "Xchannel drive pad channel",
            "Xpad pad avddq 0 pad",
            sources.iref_spice("iref"),
            "Xbias iref vbn avdd 0 bias",
            "Xctle pad vref park outp outn vbn avdd 0 ctle",
            "Xref avddq vref vthp vthn " + " ".join(f"vref_code{index}" for index in range(5, -1, -1)) + " "
            + " ".join(f"scale{index}" for index in range(3, -1, -1)) + " zero vbn avdd 0 references",
            "* slicer inputs as the CTLE's load",
            *[f"Xslicer{slicer} outp outn vthp vthn vss_clk d{slicer} db{slicer} "
              + " ".join(f"trim{slicer}_{index}" for index in range(6, -1, -1)) + " avdd 0 slicer" for slicer in range(6)],
            "Vclk vss_clk 0 0",
            "Cpad pad 0 {0.2f*20*wire*cfac}", "Coutp outp 0 {0.2f*15*wire*cfac}", "Coutn outn 0 {0.2f*15*wire*cfac}",
            control_sources(corner.vdd),
            ".control", f"tran 1p {stop:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {label}.txt v(outp) v(outn) v(vthp) v(vthn)", "echo ANALYSIS_END DONE", ".endc"])
        run_ngspice(corner, f"pulse_{label}", body)
        waves[label] = read_wrdata(corner.folder / f"{label}.txt", ["outp", "outn", "vthp", "vthn"], stop=stop)
    grid = np.arange(0, stop, 1e-12)
    mid = np.interp(grid, waves["mid"]["time"], waves["mid"]["outp"] - waves["mid"]["outn"])
    pulse = np.interp(grid, waves["pulse"]["time"], waves["pulse"]["outp"] - waves["pulse"]["outn"])
    response = pulse - mid
    start = T_SYMBOL0 + symbols_before * UI
    keep = grid >= start
    times, values = grid[keep] - start, response[keep]
    threshold = float(np.median(waves["mid"]["vthp"] - waves["mid"]["vthn"]))
    offset = float(np.median(mid[grid > T_SYMBOL0 + 8 * UI]))
    return times, values, threshold, offset


def measure_clock_delay(corner, start_code=0, duration=2.0e-9 + STOP_SKEW):
    """Rising edges at the loaded slicer clock pins at one code, against the WCK phase-0 edges."""
    body = "\n".join([
        ".include \"" + str(ROOT / "analog" / "lane.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        f"Vpad pad 0 {0.75 * corner.vddq}",
        sources.wck_spice(T_WCK0),
        sources.iref_spice("iref"),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        control_sources(corner.vdd, start_code_sel=sel_from_code(start_code)),
        lane_instance(),
        ".control", f"tran 1p {duration:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        "wrdata clock.txt v(wck0) v(xlane.ckd_s0) v(xlane.cke_s) v(xlane.ckdb_s0) v(xlane.ckeb_s)",
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "clock", body)
    waves = read_wrdata(corner.folder / "clock.txt", ["wck0", "ckd", "cke", "ckdb", "ckeb"], stop=duration)
    half = corner.vdd / 2
    settle = duration / 2
    ckd = [t for t in rising_edges(waves["time"], waves["ckd"], half) if t > settle]
    cke = [t for t in rising_edges(waves["time"], waves["cke"], half) if t > ckd[0]] if ckd else []
    if not ckd or not cke:
        raise BenchError("the clock path gave no rising edge at ckd_s0 or cke_s after settling")
    return ckd[0] % WCK_PERIOD, cke[0] - ckd[0]


def rising_edges(times, values, level):
    """Times at which a waveform rises through a level, by linear interpolation."""
    times, values = np.asarray(times), np.asarray(values)
    if times.size < 2:
        raise BenchError("a waveform has fewer than two points")
    above = values >= level
    cross = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = times[cross], times[cross + 1], values[cross], values[cross + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# ---------------------------------------------------------------- acquisition on the stand-in

def find_start_code(corner, pulse_times, pulse_values, threshold, clock_ckd0, words=160):
    """Run the real deser and phase_loop on the stand-in lane and return the code they settle on."""
    folder = corner.folder / "acquire"
    folder.mkdir(exist_ok=True)
    step = 1e-12
    grid = np.arange(0, pulse_times[-1], step)
    values = np.interp(grid, pulse_times, pulse_values) * 1e3
    (folder / "pulse.txt").write_text("\n".join(f"{value:.6f}" for value in values) + "\n")
    config = {"ui_ps": UI * 1e12, "t_sym0_ps": T_SYMBOL0 * 1e12, "t_ckd0_ps": clock_ckd0 * 1e12, "pulse_dt_ps": step * 1e12,
              "pulse_n": len(values), "thr_mv": threshold * 1e3, "words": words, "loop_threshold": LOOP_THRESHOLD,
              "start_code": 0}
    (folder / "acquire.cfg").write_text("\n".join(f"{key} {value}" for key, value in config.items()) + "\n")
    sources_rtl = [str(ROOT / "bench" / "acquire.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compile_run(["iverilog", "-g2012", "-s", "acquire", "-o", "acquire.vvp", *sources_rtl], folder, "acquire_compile.log")
    text = compile_run(["vvp", "-n", "acquire.vvp"], folder, "acquire.log")
    found = re.search(r"start_code\s*=\s*(\d+)", text)
    span = re.search(r"lock_span\s*=\s*(\d+)", text)
    if not found or not span:
        raise BenchError(f"the acquisition stand-in printed no start code (see {folder / 'acquire.log'})")
    return int(found[1]), int(span[1])


# ---------------------------------------------------------------- the lane deck

def lane_symbols(count):
    bits = sources.prbs7(3 * ((count + 1) // 2))
    return sources.bits_to_symbols(bits)[:count]


def run_lane(corner, start_code, symbols):
    folder = corner.folder
    (folder / "lane_start.vh").write_text(f"localparam START_CODE = {start_code};\n")
    rtl = [str(ROOT / "bench" / "lane_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compile_run(["iverilog", "-g2012", "-s", "lane_logic", "-I", str(folder), "-o", "lane_logic.vvp", *rtl], folder, "lane_logic_compile.log")
    stop = T_SYMBOL0 + LANE_WORDS * WORD_SYMBOLS * UI + 1.5e-9 + STOP_SKEW
    extra = int((stop - T_SYMBOL0) / UI) + 8 - len(symbols)
    pattern = list(symbols) + lane_symbols(len(symbols) + max(extra, 0))[len(symbols):]
    # d_cosim fills a Verilog vector from its most significant bit, so the lists run MSB first
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    dsel = " ".join(f"dsel{index}" for index in range(31, -1, -1))
    body = "\n".join([
        ".include \"" + str(ROOT / "analog" / "lane.sp") + "\"",
        ".include \"" + str(ROOT / "bench" / "channel.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        sources.driver_spice(pattern, T_SYMBOL0, "drive"),
        "Xchannel drive pad channel",
        sources.wck_spice(T_WCK0),
        sources.iref_spice("iref"),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        control_sources(corner.vdd),
        lane_instance(),
        "* logic: deser, phase loop and checker in Icarus",
        f"Aadc [rstn ck2 {q}] [grstn gck2 g{q.replace(' ', ' g')}] logic_in",
        f"Alogic [grstn gck2 g{q.replace(' ', ' g')}] [{dsel.replace('dsel', 'gsel')}] logic",
        f"Adac [{dsel.replace('dsel', 'gsel')}] [{sel}] logic_out",
        f".model logic_in adc_bridge(in_low={0.5 * corner.vdd} in_high={0.5 * corner.vdd} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=20p t_fall=20p)",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"lane_logic.vvp\"] delay=1e-12",
        "* The lane runs at twice the default relative tolerance and a 3 ps step limit to save CPU;",
        "* a 5 ps limit ended some runs with \"Timestep too small\".",
        ".option reltol=2e-3",
        ".control", f"tran 1p {stop:.4g} 0 3p", "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata lane.txt v(xlane.outp) v(xlane.outn) v(pad) v(xlane.ckd) v(xlane.ckdb) v(xlane.cke) v(xlane.ckeb)"
        " v(xlane.ckd_s0) v(xlane.ckdb_s0) v(xlane.cke_s) v(xlane.ckeb_s) i(vvdd) i(vvddq) v(wck0)",
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "lane", body)
    names = ["outp", "outn", "pad", "ckd", "ckdb", "cke", "ckeb", "ckd_s0", "ckdb_s0", "cke_s", "ckeb_s", "ivdd", "ivddq", "wck0"]
    waves = read_wrdata(folder / "lane.txt", names, stop=stop)
    log = folder / "logic.log"
    if not log.is_file():
        raise BenchError("the logic wrote no logic.log; d_cosim did not run it")
    return waves, parse_logic_log(log.read_text())


# ---------------------------------------------------------------- measurements

def parse_logic_log(text):
    """Q, W and S lines of the logic's own log. Any other line is a fault."""
    cycles, words, selects = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "Q" and len(fields) == 3:
                cycles.append((float(fields[1]) * 1e-12, int(fields[2], 16)))
            elif fields[0] == "W" and len(fields) == 10:
                words.append({"time": float(fields[1]) * 1e-12, "index": int(fields[2]), "code": int(fields[3]),
                              "early": int(fields[4]), "late": int(fields[5]), "symbol_errors": int(fields[6]),
                              "symbols_checked": int(fields[7]), "seeded": int(fields[8]), "stuck": int(fields[9])})
            elif fields[0] == "S" and len(fields) == 3:
                selects.append((float(fields[1]) * 1e-12, int(fields[2], 16)))
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"logic log line {number} cannot be read: {line[:80]!r}") from None
    if not cycles or not words:
        raise BenchError("the logic log holds no ck2 cycle or no word")
    return {"cycles": cycles, "words": words, "selects": selects}


def decode_cycles(cycles):
    """Decided symbols and edge bits, in order of arrival, from the demux's twelve bits a ck2 cycle."""
    symbols, edges, times = [], [], []
    for when, bits in cycles:
        for slot in range(4):
            upper = (bits >> (2 * slot)) & 1
            lower = (bits >> (2 * slot + 1)) & 1
            symbols.append(1 if upper and lower else (-1 if not lower and not upper else 0))
            edges.append((bits >> (8 + slot)) & 1)
            times.append(when)
    return np.array(symbols), np.array(edges), np.array(times)


def pairs_at_lag(decided, sent, lag, first=0):
    """Index ranges that put decided[i] against sent[i + lag], from decided index `first` on."""
    start = max(first, -lag)
    stop = min(len(decided), len(sent) - lag)
    return start, stop


def align_by_correlation(decided, sent, largest_lag):
    """The lag L (decided[i] against sent[i + L]) with the highest correlation, searched over +-largest_lag."""
    decided, sent = np.asarray(decided, float), np.asarray(sent, float)
    if decided.size == 0 or sent.size == 0:
        raise BenchError("nothing to correlate")
    best, best_lag = None, None
    for lag in range(-largest_lag, largest_lag + 1):
        start, stop = pairs_at_lag(decided, sent, lag)
        if stop - start < 32:
            continue
        score = float(np.dot(decided[start:stop], sent[start + lag:stop + lag])) / (stop - start)
        if best is None or score > best:
            best, best_lag = score, lag
    if best_lag is None:
        raise BenchError("too few symbols to find the latency")
    return best_lag, best


def count_symbol_errors(decided, sent, lag, first):
    """Errors and symbols compared, from decided index `first` on, at the given lag."""
    decided, sent = np.asarray(decided), np.asarray(sent)
    start, stop = pairs_at_lag(decided, sent, lag, first)
    if stop <= start:
        raise BenchError("no symbol left to compare after the loop's first update")
    compared = decided[start:stop] != sent[start + lag:stop + lag]
    return int(np.count_nonzero(compared)), int(stop - start)


def inner_levels(values, levels):
    """The samples that bound both inner openings: lowest +1, highest 0, lowest 0 and highest -1."""
    return (values[levels == 1].min(), values[levels == 0].max(), values[levels == 0].min(),
            values[levels == -1].max())


def eye_metrics(times, signal, symbols, t_first, skip=16, step=1e-12):
    """Inner openings of both PAM3 eyes against the sampling phase (seconds after each symbol's launch).

    Returns (height, width_ui, phase): the smaller eye at the phase that maximises it, the narrower eye's
    span of phase with a positive opening, and that phase."""
    times, signal, symbols = np.asarray(times), np.asarray(signal), np.asarray(symbols)
    if times.size < 2 or times.size != signal.size:
        raise BenchError("eye: waveform missing or garbled")
    if not {-1, 0, 1} <= set(symbols[skip:].tolist()):
        raise BenchError("eye: the pattern lacks one of the three levels")
    launch = t_first + np.arange(symbols.size) * UI
    phases = np.arange(0, 6 * UI, step)
    usable = np.arange(skip, symbols.size)
    usable = usable[launch[usable] + phases[-1] <= times[-1]]
    if usable.size < 16:
        raise BenchError("eye: too few symbols inside the waveform")
    levels = symbols[usable]
    upper = np.empty(phases.size)
    lower = np.empty(phases.size)
    for index, phase in enumerate(phases):
        top, mid_high, mid_low, bottom = inner_levels(np.interp(launch[usable] + phase, times, signal), levels)
        upper[index] = top - mid_high
        lower[index] = mid_low - bottom
    smaller = np.minimum(upper, lower)
    best = int(np.argmax(smaller))
    widths = []
    for opening in (upper, lower):
        if opening[best] <= 0:
            widths.append(0.0)
            continue
        left = best
        while left > 0 and opening[left - 1] > 0:
            left -= 1
        right = best
        while right < phases.size - 1 and opening[right + 1] > 0:
            right += 1
        widths.append(min((right - left + 1) * step, UI) / UI)
    return float(smaller[best]), float(min(widths)), float(phases[best])


def eye_centres(times, signal, symbols, t_first, phase, skip=16):
    """Centres of the upper and lower eyes at one sampling phase (mid-way across each inner opening)."""
    times, signal, symbols = np.asarray(times), np.asarray(signal), np.asarray(symbols)
    launch = t_first + np.arange(symbols.size) * UI + phase
    usable = np.arange(skip, symbols.size)
    usable = usable[launch[usable] <= times[-1]]
    values = np.interp(launch[usable], times, signal)
    levels = symbols[usable]
    if not {-1, 0, 1} <= set(levels.tolist()):
        raise BenchError("eye centres: the pattern lacks one of the three levels")
    top, mid_high, mid_low, bottom = inner_levels(values, levels)
    return float((top + mid_high) / 2), float((mid_low + bottom) / 2)


def edge_faults(times, clock, level, period, tolerance):
    """Rising edges of one interpolator output and the intervals that are not one period (a missing or extra edge)."""
    edges = rising_edges(times, clock, level)
    if len(edges) < 2:
        raise BenchError("fewer than two clock edges")
    intervals = np.diff(edges)
    faults = int(np.count_nonzero(np.abs(intervals - period) > tolerance))
    return len(edges), faults


def energy_per_bit(times, power, start, stop, bit_rate=12e9):
    """Mean power over [start, stop] divided by the bit rate, in joules a bit."""
    times, power = np.asarray(times), np.asarray(power)
    if stop <= start or start < times[0] or stop > times[-1]:
        raise BenchError("energy window lies outside the waveform")
    grid = np.linspace(start, stop, int((stop - start) / 0.5e-12) + 1)
    mean = np.trapezoid(np.interp(grid, times, power), grid) / (stop - start)
    return float(mean / bit_rate)


def edge_bit_faults(bits, times, signal, instants, margin, largest_delay=20e-12, step=1e-12):
    """Edge bits against the sign of the CTLE output at their own sampling instants.

    A StrongARM decides a few ps after its clock crosses mid-rail, so the delay that best explains the bits is
    fitted first (0 to largest_delay). A boundary then counts only where the output is beyond the margin and keeps
    its sign over the aperture around that instant. Returns (faults, boundaries checked, fitted delay)."""
    bits, instants = np.asarray(bits), np.asarray(instants, float)
    if bits.size != instants.size or bits.size == 0:
        raise BenchError("edge check: bits and sampling instants do not pair up")
    delays = np.arange(0, largest_delay + step / 2, step)
    best, best_delay = -1.0, 0.0
    for delay in delays:
        values = np.interp(instants + delay, times, signal)
        clear = np.abs(values) > margin
        if not np.any(clear):
            continue
        agreement = np.mean(bits[clear] == (values[clear] > 0))
        if agreement > best:
            best, best_delay = agreement, float(delay)
    if best < 0:
        raise BenchError("edge check: no boundary lies clear of zero")
    around = np.stack([np.interp(instants + best_delay + shift, times, signal) for shift in (-APERTURE, 0, APERTURE)])
    steady = np.all(np.sign(around) == np.sign(around[1]), axis=0) & (np.abs(around[1]) > margin)
    faults = int(np.count_nonzero(steady & (bits != (around[1] > 0))))
    return faults, int(np.count_nonzero(steady)), best_delay


# ---------------------------------------------------------------- the lane bench

def bench_lane(corner):
    started = cpu_seconds()
    pulse_times, pulse_values, threshold, offset = measure_pulse(corner)
    peak = int(np.argmax(pulse_values))
    print(f"pulse_peak_mv = {pulse_values[peak] * 1e3:.2f}")
    print(f"pulse_peak_ps = {pulse_times[peak] * 1e12:.1f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"ctle_offset_mv = {offset * 1e3:.2f}")

    clock_ckd0, data_to_edge = measure_clock_delay(corner)
    print(f"clock_delay_code0_ps = {(clock_ckd0 - T_WCK0) % WCK_PERIOD * 1e12:.1f}")
    print(f"data_to_edge_ps = {data_to_edge * 1e12:.1f}")

    start_code, span = find_start_code(corner, pulse_times, pulse_values, threshold, clock_ckd0)
    print(f"start_code = {start_code}")
    print(f"start_lock_span = {span}")

    count = LANE_WORDS * WORD_SYMBOLS
    sent = lane_symbols(count + 64)
    waves, logic = run_lane(corner, start_code, sent[:count])

    decided, edges, cycle_times = decode_cycles(logic["cycles"])
    lag, score = align_by_correlation(decided, sent, largest_lag=48)
    updates = [word for word in logic["words"] if word["index"] >= 1]
    if not updates:
        raise BenchError("the loop never updated")
    first_update = updates[0]["time"]
    first = int(np.searchsorted(cycle_times, first_update, side="right"))
    errors, checked = count_symbol_errors(decided, sent, lag, first)
    last = logic["words"][-1]
    print(f"latency_symbols = {lag}")
    print(f"symbol_errors = {errors}")
    print(f"symbols_checked = {checked}")
    print(f"checker_symbol_errors = {last['symbol_errors']}")
    print(f"checker_symbols_checked = {last['symbols_checked']}")
    print(f"final_code = {last['code']}")
    agree = last["seeded"] == 1 and last["stuck"] == 0 and (errors == 0) == (last["symbol_errors"] == 0)
    print(f"checker_agrees = {int(agree)}")

    # eye at the CTLE output
    signal = waves["outp"] - waves["outn"]
    height, width, phase = eye_metrics(waves["time"], signal, np.array(sent[:count]), T_SYMBOL0)
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"eye_phase_ps = {phase * 1e12:.1f}")
    upper_centre, lower_centre = eye_centres(waves["time"], signal, np.array(sent[:count]), T_SYMBOL0, phase)
    print(f"threshold_error_upper_mv = {(threshold - upper_centre) * 1e3:.2f}")
    print(f"threshold_error_lower_mv = {(-threshold - lower_centre) * 1e3:.2f}")
    np.savez_compressed(corner.folder / "eye.npz", time=waves["time"], signal=signal, symbols=np.array(sent[:count]),
                        t_first=T_SYMBOL0)

    # every edge bit against the CTLE output at its own sampling instant
    half = corner.vdd / 2

    def clock_edges(*names):
        return sorted(t for name in names for t in rising_edges(waves["time"], waves[name], half) if t > T_RESET)

    data_edges = clock_edges("ckd_s0", "ckdb_s0")
    offset_index = match_samples(decided, np.interp(data_edges, waves["time"], signal), threshold)
    edge_faults_seen, edge_checks = 0, 0
    for name, label in [("cke_s", "even"), ("ckeb_s", "odd")]:
        edge_clock = np.array(clock_edges(name))
        bits, instants = [], []
        for index in range(first, len(decided)):
            sample = index + offset_index
            if not 0 <= sample < len(data_edges):
                continue
            after = edge_clock[(edge_clock > data_edges[sample]) & (edge_clock < data_edges[sample] + UI)]
            if after.size:
                bits.append(edges[index])
                instants.append(after[0])
        faults, checked, sampling_delay = edge_bit_faults(bits, instants=instants, times=waves["time"], signal=signal,
                                                          margin=EDGE_MARGIN)
        edge_faults_seen += faults
        edge_checks += checked
        print(f"edge_sampling_delay_{label}_ps = {sampling_delay * 1e12:.1f}")
    print(f"edge_bit_checks = {edge_checks}")
    print(f"edge_bit_faults = {edge_faults_seen}")

    # every interpolator output edge
    edge_fault_total = 0
    settle = T_RESET + 0.5e-9
    keep = waves["time"] > settle
    for name in ["ckd", "ckdb", "cke", "ckeb"]:
        edges_seen, faults = edge_faults(waves["time"][keep], waves[name][keep], half, WCK_PERIOD, 0.2 * WCK_PERIOD)
        print(f"pi_edges_{name} = {edges_seen}")
        edge_fault_total += faults
    print(f"pi_edge_faults = {edge_fault_total}")

    # energy over whole word clocks of traffic
    word_times = [word["time"] for word in logic["words"]]
    start, stop = word_times[1], word_times[-1]
    supply = -(corner.vdd * waves["ivdd"] + corner.vddq * waves["ivddq"])
    termination = corner.vddq * (corner.vddq - waves["pad"]) / (40 * corner.rfac)
    energy = energy_per_bit(waves["time"], supply - termination, start, stop)
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"energy_window_words = {len(word_times) - 2}")

    cpu = cpu_seconds() - started
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"symbols_simulated = {count}")

    # A lane with symbol errors already fails its row. One without must also pass every check of its own
    # integrity, or its zero is not to be trusted and the run fails.
    failures = []
    if not agree:
        failures.append("the logic's checker disagrees with the bench's comparison")
    if edge_fault_total:
        failures.append(f"{edge_fault_total} missing or extra interpolator edges")
    if edge_faults_seen:
        failures.append(f"{edge_faults_seen} edge bits disagree with the CTLE output's sign at their own instants")
    if failures and errors == 0:
        raise BenchError("; ".join(failures))
    for failure in failures:
        print(f"measure.py lane: {failure}", file=sys.stderr)


def match_samples(decided, values, threshold, least=0.9):
    """Offset between the decided stream and the data clock's edges, from the CTLE output at each edge."""
    levels = np.where(values > threshold, 1, np.where(values > -threshold, 0, -1))
    best, best_offset = -1.0, None
    for offset in range(-64, 65):
        pairs = [(decided[index], levels[index + offset]) for index in range(len(decided)) if 0 <= index + offset < len(levels)]
        if len(pairs) < 64:
            continue
        agreement = sum(1 for a, b in pairs if a == b) / len(pairs)
        if agreement > best:
            best, best_offset = agreement, offset
    if best_offset is None or best < least:
        raise BenchError(f"cannot place the decisions on the data clock's edges (best agreement {best:.2f})")
    return best_offset


def bench_rtl_in_folder(environment):
    """The logic's bench has no corner: it needs only its run folder."""
    folder = environment.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder; run the bench through signoff")
    rtl_bench.bench_rtl(Path(folder))


def bench_model(environment):
    import model_bench  # imports this module, so it is loaded only when asked for
    model_bench.bench_model(corner_from_environment(environment))


def bench_pi(environment):
    import pi_bench  # imports this module, so it is loaded only when asked for
    pi_bench.bench_pi(corner_from_environment(environment))


BENCHES = {"lane": lambda environment: bench_lane(corner_from_environment(environment)),
           "model": bench_model,
           "pi": bench_pi,
           "rtl": bench_rtl_in_folder}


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
