#!/usr/bin/env python3
"""Tables of the lane model, measured on the transistor blocks at one corner."""

import argparse
import ast
import hashlib
import numbers
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import NUMBER, BenchError, cpu_seconds  # noqa: E402
from lib.corners import CORNERS  # noqa: E402
from lib.lane_constants import (CODES, SCALE_CODE_DEFAULT, STOP_SKEW, T_RESET, T_SYMBOL0, T_WCK0, TRIM_ZERO,  # noqa: E402
                                UI, VREF_CODE_DEFAULT, WCK_PERIOD)
from lib import ctle_tables  # noqa: E402
from lib.lane_deck import control_sources, lane_instance, measure_pulse, sel_from_code  # noqa: E402
from lib.measurements import rising_edges  # noqa: E402
from lib.simulation import Corner, read_wrdata, run_ngspice  # noqa: E402
from parts import sources  # noqa: E402


def corner_from_table(name, folder):
    """A Corner for a hand run, with its own header and netlist written in the run folder."""
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}; one of {', '.join(CORNERS)}")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the device models cannot be found")
    process, vdd, temp, rfac, cfac = CORNERS[name]
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process}.pm"
    if not models.is_file():
        raise BenchError(f"no model file {models}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The corner table holds no VDDQ, and every corner of the specification runs VDDQ at VDD.
    corner = Corner(name, process.lower(), vdd, vdd, temp, rfac, cfac, 1.0, folder / "header.spice",
                    folder / "cells.spice", folder)
    corner.header.write_text("\n".join([
        f"* {name}", f".include {models}", f".option {spice_options()}", f".temp {temp}",
        f".param vdd={vdd} vddq={vdd} rfac={rfac} cfac={cfac} wire={corner.wire:g}", ""]))
    leaves = sorted(path for path in (ROOT / "analog").glob("*.sp") if path.name != "lane.sp")
    corner.netlist.write_text("\n".join(["* leaf blocks"] + [f".include \"{path}\"" for path in leaves] + [""]))
    return corner


def spice_options(root=ROOT):
    """The simulator options that signoff puts in its own header."""
    project = root / "signoff" / "pomtra.toml"
    try:
        return tomllib.loads(project.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the [spice] options of {project}: {error}") from None


# ---------------------------------------------------------------- interpolator

PI_COLUMNS = ["ckd", "ckdb", "cke", "ckeb"]
PI_PINS = {"ckd": "ckd_s0", "ckdb": "ckdb_s0", "cke": "cke_s", "ckeb": "ckeb_s"}
PI_CORES = [("ckd", "ckdb"), ("cke", "ckeb")]
PI_FIRST_HOLD = 6 * WCK_PERIOD
PI_HOLD = 2 * WCK_PERIOD
# A step of several codes moves an edge whose ramp is under way when sel changes by most of the step (17 of
# 22 ps 100 ps after a step of four codes at ss_hot with wire loads doubled), so a thinned sweep holds each code
# a period longer and its window starts 350 ps after the step.
PI_THINNED_HOLD = 3 * WCK_PERIOD
# An edge 100 ps after a sel change already lies within 0.05 ps of its settled phase at tt (0.15 ps at ss_cold),
# so the window leaves out the first 0.4 periods of a hold. Its 1.6 periods hold two edges of at least one column
# of each core.
PI_WINDOW = 1.6 * WCK_PERIOD
PI_SPREAD = 1e-12
SEL_EDGE = 20e-12
# The interpolator deck leaves out the lane's front end and holds the nets it drives into the slicers.
FRONT_END = ["Xpad", "Xbias", "Xctle", "Xref", "Croute_pad", "Croute_vref", "Clocal_vbn"]
HELD_NETS = ["outp", "outn", "vthp", "vthn"]


def pwl_bits(name, width, words, starts, vdd, edge=SEL_EDGE):
    """One PWL source a wire, bit k of words[i] from starts[i] on, each change a ramp of `edge`."""
    lines = []
    for bit in range(width):
        level = (words[0] >> bit) & 1
        points = [(0.0, level)]
        for start, word in zip(starts[1:], words[1:]):
            new = (word >> bit) & 1
            if new != level:
                points += [(start, level), (start + edge, new)]
                level = new
        text = " ".join(f"{when * 1e12:.3f}p {value * vdd:g}" for when, value in points)
        lines.append(f"V{name}{bit} {name}{bit} 0 PWL({text})")
    return lines


def logical_lines(text):
    """Netlist lines with their + continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def clock_lane(levels, drop=()):
    """The lane subcircuit as `lane_clock`, without its front end, the slicer inputs and thresholds held by
    sources at `levels` (volts by net), and without the blocks named in `drop`. Returns the subcircuit and
    the instance Xlane, whose ports are the lane's own less those that no longer reach a device."""
    lines = logical_lines((ROOT / "analog" / "lane.sp").read_text())
    if not lines or lines[0].split()[:2] != [".subckt", "lane"] or lines[-1].split()[:1] != [".ends"]:
        raise BenchError("analog/lane.sp does not hold the lane subcircuit alone")
    ports = lines[0].split()[2:]
    removed = set(FRONT_END) | set(drop)
    body = [line for line in lines[1:-1] if line.split()[0] not in removed]
    missing = removed - {line.split()[0] for line in lines[1:-1]}
    if missing:
        raise BenchError(f"the lane has no {', '.join(sorted(missing))}")
    body += [f"Vhold_{net} {net} vss {levels[net]:.6g}" for net in HELD_NETS]
    used = {node for line in body for node in line.split()[1:] if "=" not in node}
    keep = [port in used for port in ports]
    instance = lane_instance().split()
    if len(instance) != len(ports) + 2:
        raise BenchError("the lane instance and the lane subcircuit do not have the same ports")
    nodes = [node for node, wanted in zip(instance[1:-1], keep) if wanted]
    subcircuit = "\n".join([".subckt lane_clock " + " ".join(port for port, wanted in zip(ports, keep) if wanted),
                            *body, ".ends lane_clock"])
    return subcircuit, " ".join(["Xlane", *nodes, "lane_clock"])


def pi_levels(corner):
    """The slicer inputs and thresholds of the whole lane with the pad at 0.75 VDDQ, held in the clock path."""
    return front_end_levels(corner, "lane_levels", f"Vpad pad 0 {0.75 * corner.vddq}", True, HELD_NETS)


def measure_pi(corner, codes=None, drop=(), levels=None, name="pi_sweep", every=1):
    """Settled phase of each loaded slicer clock at every code, one transient of the lane's clock path.

    The clock path sees the lane's own loads: six slicers, whose inputs and thresholds are held at their lane
    levels, and the demux. Leaving out the demux (`drop`) saves CPU in proportion to its 376 devices but moves
    ckdb_s0 by up to 0.14 ps, so it stays. The codes are stepped in the logic's order and end on the first code
    again, so the step across the wrap is measured too. With `every` above 1 the sweep takes every so many codes,
    each step toggling that many sel wires. Returns the rows (code, phase of each column) in sweep order and the
    wck0 edge they count from."""
    if codes is None:
        codes = list(range(0, CODES, every)) + [0]
    codes = list(codes)
    hold = PI_HOLD if every == 1 else PI_THINNED_HOLD
    starts = [0.0] + [PI_FIRST_HOLD + hold * (index - 1) for index in range(1, len(codes))]
    stop = starts[-1] + hold + STOP_SKEW
    words = [sel_from_code(code) for code in codes]
    for before, after in zip(words, words[1:]):
        if bin(before ^ after).count("1") != every:
            raise BenchError(f"a step of the interpolator sweep toggles other than {every} sel wires")
    levels = pi_levels(corner) if levels is None else levels
    subcircuit, instance = clock_lane(levels, drop)
    body = "\n".join([
        subcircuit,
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        sources.wck_spice(T_WCK0),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        control_sources(corner.vdd),
        "* sel in the logic's own code order",
        *pwl_bits("sel", 32, words, starts, corner.vdd),
        instance,
        "* A 3 ps step limit, as in the lane deck, moves the phases by up to 0.6 ps.",
        "* With WCK and rstn low at t = 0 the demux's TSPC nodes float, so optran's supply ramp finds the"
        " operating point.",
        ".control", "optran 0 0 0 2p 2n 1n", f"tran 1p {stop:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(wck0) " + " ".join(f"v(xlane.{PI_PINS[column]})" for column in PI_COLUMNS),
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, name, body)
    waves = read_wrdata(corner.folder / f"{name}.txt", ["wck0"] + PI_COLUMNS, stop=stop)
    return pi_phases(waves, codes, starts, stop, corner.vdd / 2)


def pi_phases(waves, codes, starts, stop, level):
    """Phases of each column after the wck0 edge, from the edges in the last PI_WINDOW of every code's hold.

    A column with two edges in the window must keep its phase; every core must have such a column."""
    reference = rising_edges(waves["time"], waves["wck0"], level)
    if len(reference) < 2:
        raise BenchError("wck0 has fewer than two rising edges")
    offsets = np.array(reference) - reference[0]
    periods = np.round(offsets / WCK_PERIOD)
    if np.any(np.abs(offsets - periods * WCK_PERIOD) > 0.5e-12):
        raise BenchError("the wck0 edges at the lane's pins are not periodic")
    wck_edge = reference[0]
    ends = list(starts[1:]) + [stop]
    edges = {name: np.array(rising_edges(waves["time"], waves[name], level)) for name in PI_COLUMNS}
    rows = []
    for code, start, end in zip(codes, starts, ends):
        row = [code]
        compared = set()
        for name in PI_COLUMNS:
            settled = edges[name][(edges[name] >= end - PI_WINDOW) & (edges[name] < end)]
            if settled.size == 0:
                raise BenchError(f"code {code}: no settled rising edge at {PI_PINS[name]}")
            phases = (settled - wck_edge) % WCK_PERIOD
            phases = phases[0] + wrap(phases - phases[0])
            if np.ptp(phases) > PI_SPREAD:
                raise BenchError(f"code {code}: {PI_PINS[name]} has not settled ({np.ptp(phases) * 1e12:.2f} ps spread)")
            if settled.size > 1:
                compared.add(name)
            row.append(float(np.mean(phases)) % WCK_PERIOD)
        for core in PI_CORES:
            if not compared & set(core):
                raise BenchError(f"code {code}: neither {' nor '.join(PI_PINS[name] for name in core)} has two "
                                 "settled edges to compare")
        rows.append(row)
    return rows, wck_edge


def wrap(delta, period=WCK_PERIOD):
    """A phase difference brought into [-period/2, period/2)."""
    return (np.asarray(delta) + period / 2) % period - period / 2


def unwrap_pi(rows, period=WCK_PERIOD, codes=CODES):
    """The table of every code, each column rising with the code, from wrapped phases in any order.

    A code that comes twice (the sweep's end, back on its first code) must agree with itself. Every step, the one
    across the wrap from the last code to the first included, must be later and shorter than a quarter period.
    Code 0 of each column lies in [0, period). Returns the table and the steps of each column."""
    phases = {}
    for row in rows:
        if len(row) != 1 + len(PI_COLUMNS) or not np.all(np.isfinite(row)):
            raise BenchError(f"interpolator row {row!r} is garbled")
        code = int(row[0])
        if code in phases:
            if np.any(np.abs(wrap(np.array(row[1:]) - phases[code], period)) > 1e-12):
                raise BenchError(f"code {code} measured twice gives different phases")
            continue
        phases[code] = np.array(row[1:], float)
    if sorted(phases) != list(range(codes)):
        raise BenchError(f"interpolator table has {len(phases)} of its {codes} codes")
    wrapped = np.array([phases[code] for code in range(codes)])
    steps = wrap(np.diff(wrapped, axis=0, append=wrapped[:1]), period)
    for index, name in enumerate(PI_COLUMNS):
        bad = np.nonzero((steps[:, index] <= 0) | (steps[:, index] >= period / 4))[0]
        if bad.size:
            code = int(bad[0])
            raise BenchError(f"{name} steps by {steps[code, index] * 1e12:.2f} ps from code {code} to {(code + 1) % codes}")
    turns = np.sum(steps, axis=0) / period
    if np.any(np.abs(turns - 1) > 1e-6):
        raise BenchError(f"the codes turn the phase by {turns.max():.2f} periods, not one")
    table = (wrapped[0] % period) + np.vstack([np.zeros(len(PI_COLUMNS)), np.cumsum(steps[:-1], axis=0)])
    return table, steps


def fill_pi(rows, every, period=WCK_PERIOD, codes=CODES):
    """Rows of every code from a sweep of every `every`-th code, each column interpolated in straight lines
    between its measured codes (the last group runs to the first code one period later)."""
    measured = {}
    for row in rows:
        if len(row) != 1 + len(PI_COLUMNS) or not np.all(np.isfinite(row)):
            raise BenchError(f"interpolator row {row!r} is garbled")
        measured.setdefault(int(row[0]), np.array(row[1:], float))
    wanted = list(range(0, codes, every))
    if every < 1 or codes % every or sorted(measured) != wanted:
        raise BenchError(f"a sweep of every {every} codes needs codes {wanted[:3]} ... {wanted[-1]}, "
                         f"not {sorted(measured)[:3]} ...")
    phases = np.array([measured[code] for code in wanted])
    steps = wrap(np.diff(phases, axis=0, append=phases[:1]), period)
    if np.any(steps <= 0) or np.any(steps >= period / 4):
        raise BenchError(f"a group of {every} codes steps by {steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps")
    filled = []
    for group, code in enumerate(wanted):
        for offset in range(every):
            filled.append([code + offset, *((phases[group] + steps[group] * offset / every) % period)])
    return filled


# ---------------------------------------------------------------- references

SCALES = 16
# The time constant's fit takes its final value from the last 5 % of the window, so a window shorter than about
# nine time constants reads low. At ss_hot (12.8 ns with seed 1) a 100 ns window reads 0.5 % low and 120 ns 0.1 %.
JUMP_START = 1e-9
JUMP_WINDOW = 120e-9
# Sweeps over code once fell back to gmin stepping and returned megaamps in a supply at some points, so every
# operating point of a sweep must draw within a factor of two of the sweep's median supply power.
SWEEP_POWER_RATIO = 2.0


def bit_sources(name, width, value, vdd):
    return [f"V{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


def front_end(corner, pad, loads=True):
    """Bias, CTLE and references behind a pad source, with the lane's six slicers as their load, clocks held low."""
    vref_bits = " ".join(f"vref_code{index}" for index in range(5, -1, -1))
    scale_bits = " ".join(f"scale{index}" for index in range(3, -1, -1))
    lines = [
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}", pad,
        sources.iref_spice("iref"),
        "Xbias iref vbn avdd 0 bias",
        "Xctle pad vref park outp outn vbn avdd 0 ctle",
        f"Xref avddq vref vthp vthn {vref_bits} {scale_bits} zero vbn avdd 0 references",
        "Vpark park 0 0", "Vzero zero 0 0"]
    lines += [f"Croute_{net} {net} 0 {{0.2f*15*wire*cfac}}" for net in ["vref", "vthp", "vthn", "outp", "outn"]]
    if not loads:
        return lines
    lines.append("Vclock clock_low 0 0")
    references = ["vthp vthn", "vthn vthp", "vthp vthn", "vthn vthp", "vthp vthp", "vthp vthp"]
    for slicer, pins in enumerate(references):
        trims = " ".join(f"trim{slicer}_{index}" for index in range(6, -1, -1))
        lines.append(f"Xslicer{slicer} outp outn {pins} clock_low d{slicer} db{slicer} {trims} avdd 0 slicer")
        lines += bit_sources(f"trim{slicer}_", 7, TRIM_ZERO, corner.vdd)
    return lines


def front_end_levels(corner, name, pad, loads, nets, nominal=False, zero=False, vref_code=VREF_CODE_DEFAULT,
                     scale_code=SCALE_CODE_DEFAULT):
    """Voltages of some nets of the front end at its operating point, the first point of a short transient."""
    lines = front_end(corner, pad, loads)
    if zero:
        lines = [f"Vzero zero 0 {corner.vdd}" if line == "Vzero zero 0 0" else line for line in lines]
    body = "\n".join([
        *lines,
        *bit_sources("vref_code", 6, vref_code, corner.vdd),
        *bit_sources("scale", 4, scale_code, corner.vdd),
        ".control", "tran 1p 10p", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"v({net})" for net in nets), "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, name, body, nominal=nominal)
    waves = read_wrdata(corner.folder / f"{name}.txt", nets, stop=10e-12)
    return {net: float(waves[net][0]) for net in nets}


def printed_rows(text, label, width):
    """Every line of the text that starts with `label`, as `width` numbers. A line under the label that does not
    hold exactly `width` finite numbers is refused."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{label} line cannot be read: {line.strip()[:80]!r}") from None
        if len(row) != width or not np.all(np.isfinite(row)):
            raise BenchError(f"{label} line does not hold {width} numbers: {line.strip()[:80]!r}")
        rows.append(row)
    return rows


def deck_points(corner, name, lines, label, width):
    """Run a deck whose .control section appends one line under `label` to {name}.txt at each of its points, and
    read the points back. The log is no place for them, because ngspice's notes on stderr can split a line of its
    own output."""
    points = corner.folder / f"{name}.txt"
    points.unlink(missing_ok=True)
    run_ngspice(corner, name, "\n".join(lines))
    if not points.is_file():
        raise BenchError(f"the {name} deck wrote no points (see {corner.folder / (name + '.log')})")
    return printed_rows(points.read_text(), label, width)


def measure_pad_level(corner):
    """Pad voltage with the far end at its middle level, from one operating point of driver, channel, termination
    and the CTLE's input."""
    pad = "\n".join([f'.include "{ROOT / "bench" / "parts" / "channel.sp"}"',
                     sources.driver_spice([0], 0.0, "drive"), "Xchannel drive pad channel", "Xpad pad avddq 0 pad"])
    lines = [
        *front_end(corner, pad, loads=False),
        *bit_sources("vref_code", 6, VREF_CODE_DEFAULT, corner.vdd),
        *bit_sources("scale", 4, SCALE_CODE_DEFAULT, corner.vdd),
        ".control", "op", "let level = v(pad)", "echo PAD_LEVEL $&level >> pad_level.txt", "echo ANALYSIS_END DONE",
        ".endc"]
    rows = deck_points(corner, "pad_level", lines, "PAD_LEVEL", 1)
    if len(rows) != 1:
        raise BenchError(f"the pad_level deck wrote {len(rows)} pad levels, not one")
    level = rows[0][0]
    low = corner.vddq - sources.LEVEL_STEP
    if not low < level < corner.vddq:
        raise BenchError(f"the pad's mid level {level * 1e3:.1f} mV lies outside {low * 1e3:.1f} to {corner.vddq * 1e3:.1f} mV")
    return level


def nearest_vref_code(vref, level):
    """The vref code whose vref lies nearest `level` (volts), the lower code on a tie. The table holds every code,
    rising, and a level more than a step beyond either end is refused."""
    vref = np.asarray(vref, float)
    if vref.shape != (CODES,) or not np.all(np.isfinite(vref)) or np.any(np.diff(vref) <= 0):
        raise BenchError(f"the vref table must hold {CODES} finite values that rise with the code")
    if not np.isfinite(level):
        raise BenchError("the pad's mid level is not a number")
    if level < 2 * vref[0] - vref[1] or level > 2 * vref[-1] - vref[-2]:
        raise BenchError(f"the pad's mid level {level * 1e3:.1f} mV lies beyond vref's range of {vref[0] * 1e3:.1f} to "
                         f"{vref[-1] * 1e3:.1f} mV")
    # a tie within a picovolt goes to the lower code, whatever the rounding
    distance = np.abs(vref - level)
    return int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])


def reference_sweep(corner, name, pad, settings):
    """vref and vthp - vthn at each (vref code, scale) of `settings`, each from its own operating point in one deck,
    the pad held at `pad` volts and the CTLE as the load. Returns both in volts, one entry a setting.

    The slicers are left out. With their clocks low they draw no DC current from the references, and a sweep with
    them agrees within 1 uV, but their floating tails send every operating point into gmin stepping at ten times
    the CPU and now and then leave a threshold 0.05 mV off."""
    settings = [(int(code), int(scale)) for code, scale in settings]
    if not settings or any(not (0 <= code < CODES and 0 <= scale < SCALES) for code, scale in settings):
        raise BenchError(f"reference settings must be vref codes below {CODES} and scales below {SCALES}")
    first_code, first_scale = settings[0]
    lines = [*front_end(corner, f"Vpad pad 0 {pad:.6g}", loads=False),
             *bit_sources("vref_code", 6, first_code, corner.vdd),
             *bit_sources("scale", 4, first_scale, corner.vdd),
             ".control"]

    # each point alters only the bits that change
    previous = settings[0]
    for code, scale in settings:
        for source, width, now, before in [("vref_code", 6, code, previous[0]), ("scale", 4, scale, previous[1])]:
            lines += [f"alter V{source}{bit} dc = {corner.vdd if (now >> bit) & 1 else 0}"
                      for bit in range(width) if ((now ^ before) >> bit) & 1]
        previous = (code, scale)
        lines += ["op", "let vref_level = v(vref)", "let threshold = v(vthp) - v(vthn)",
                  f"let power = -({corner.vdd} * i(Vvdd) + {corner.vddq} * i(Vvddq))",
                  f"echo REFERENCES {code} {scale} $&vref_level $&threshold $&power >> {name}.txt"]
    lines += ["echo ANALYSIS_END DONE", ".endc"]
    rows = deck_points(corner, name, lines, "REFERENCES", 5)
    if [(int(row[0]), int(row[1])) for row in rows] != settings:
        raise BenchError(f"the {name} deck wrote {len(rows)} points, not its {len(settings)} settings in order "
                         f"(see {corner.folder / (name + '.txt')})")

    table = np.array(rows)
    power = table[:, 4]
    median = np.median(power)
    outside = np.flatnonzero(~((power > median / SWEEP_POWER_RATIO) & (power < median * SWEEP_POWER_RATIO)))
    if not median > 0 or outside.size:
        worst = int(outside[0]) if outside.size else 0
        raise BenchError(f"{name}: the operating point at vref code {settings[worst][0]}, scale {settings[worst][1]} "
                         f"draws {power[worst] * 1e3:.3f} mW against the sweep's median of {median * 1e3:.3f} mW")
    return table[:, 2], table[:, 3]


def measure_vref_tau(corner, pad):
    """vref's time constant after its code jumps from 63 to 0, the pad held at `pad` volts."""
    stop = JUMP_START + JUMP_WINDOW
    body = "\n".join([
        *front_end(corner, f"Vpad pad 0 {pad:.6g}"),
        *pwl_bits("vref_code", 6, [CODES - 1, 0], [0.0, JUMP_START], corner.vdd),
        *bit_sources("scale", 4, SCALE_CODE_DEFAULT, corner.vdd),
        ".control", f"tran 10p {stop:.6g} 0 500p", "set wr_singlescale", "set wr_vecnames",
        "wrdata vref_tau.txt v(vref)", "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "vref_tau", body)
    waves = read_wrdata(corner.folder / "vref_tau.txt", ["vref"], stop=stop)
    return time_constant(waves["time"], waves["vref"], JUMP_START, stop)


def measure_references(corner, pad):
    """vref at every code, the code nearest the pad's mid level `pad` (volts), the threshold at every scale at that
    code and vref's time constant. The levels are operating points with the pad held at `pad`."""
    vref, _ = reference_sweep(corner, "references_vref", pad, [(code, SCALE_CODE_DEFAULT) for code in range(CODES)])
    code = nearest_vref_code(vref, pad)
    _, thresholds = reference_sweep(corner, "references_scale", pad, [(code, scale) for scale in range(SCALES)])
    return vref, code, thresholds, measure_vref_tau(corner, pad)


def time_constant(times, values, start, stop, upper=0.8, lower=0.02):
    """First-order time constant of a step that starts at `start` and has settled by `stop`.

    The log of what remains of the step is fitted between `upper` and `lower` of the step, which leaves out the
    feedthrough of the code edge at its start and the noise at its end."""
    times, values = np.asarray(times), np.asarray(values)
    if times.size < 2 or not start < stop or not times[0] < start or stop > times[-1] * (1 + 1e-9):
        raise BenchError("time constant: the step lies outside the waveform")
    initial = np.interp(start, times, values)
    tail = (times >= stop - 0.05 * (stop - start)) & (times <= stop)
    final = float(np.mean(values[tail])) if np.any(tail) else float(np.interp(stop, times, values))
    if not abs(final - initial) > 1e-6:
        raise BenchError("time constant: the step is too small to fit")
    drift = np.interp(stop, times, values) - np.interp(stop - 0.2 * (stop - start), times, values)
    if abs(drift) > lower * abs(final - initial):
        raise BenchError("time constant: the step has not settled in its window")
    window = (times > start) & (times < stop)
    remaining = (values[window] - final) / (initial - final)
    after = times[window] - start
    past = np.nonzero(remaining < upper)[0]
    if past.size == 0:
        raise BenchError("time constant: the step never moves")
    first = past[0]
    below = np.nonzero(remaining[first:] < lower)[0]
    if below.size == 0:
        raise BenchError("time constant: the step has not settled in its window")
    last = first + below[0]
    if last - first < 5:
        raise BenchError("time constant: too few points on the step")
    slope, _ = np.polyfit(after[first:last], np.log(remaining[first:last]), 1)
    if not slope < 0:
        raise BenchError("time constant: the step does not decay")
    return float(-1 / slope)


# ---------------------------------------------------------------- slicer trim

TRIM_CODES = 128
CLOCK_EDGE = 20e-12
# Search step of each test a code, in volts, halving after the first so that every code is bracketed within
# about 24 mV of its predicted trip point. The first code is reached by a few coarse tests of its own. The trip
# at code 96 lies 6.8 mV above its prediction at ss_hot and further with wire loads doubled, past a 12 mV reach.
# The last step only carries the input on to the next code. A code's last two tests lie 0.2 mV apart, so its trip
# point, halfway between the nearest 0 and 1, is resolved to 0.1 mV.
TRIM_STEPS = [12e-3, 6e-3, 3e-3, 1.5e-3, 0.75e-3, 0.4e-3, 0.2e-3, 0.1e-3]
TRIM_WARMUP = 6
# Level of the forcing cycle before each test, on the side that forces the decision wanted.
TRIM_FORCE = 20e-3
# The search moves its input only while this window is open after a test edge, when q holds the test's decision.
TRIM_GATE = (100e-12, 130e-12)
# Mean rise of the trip point a code. The search input jumps by it times the codes skipped, and the rest of the
# jump, from the DAC's uneven bit weights, is left to the search. It reaches 2.6 mV at tt, 4.8 mV at ff_hot and
# 7.7 mV at ss_cold (95 to 96).
TRIM_SLOPE = 1.15e-3


def trim_codes():
    """Codes the trim sweep measures: both ends, both sides of every carry into bit 4 and above, and every
    eighth code between them."""
    codes = {0, TRIM_CODES - 1}
    for carry in range(16, TRIM_CODES, 16):
        codes |= {carry - 1, carry, carry - 8}
    codes.add(TRIM_CODES - 8)
    return sorted(codes)


TRIM_MEASURED = trim_codes()


def trim_schedule(codes):
    """Step of every test, the first code's coarse tests included."""
    return [TRIM_STEPS[0]] * TRIM_WARMUP + TRIM_STEPS * len(codes)


def trim_sweeps(codes):
    """The measured codes as two walks, up from TRIM_ZERO and down from the code below it, padded with their
    last code to the same length."""
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= TRIM_CODES:
        raise BenchError(f"trim codes must lie in 0 to {TRIM_CODES - 1}")
    if TRIM_ZERO not in codes or TRIM_ZERO - 1 not in codes:
        raise BenchError(f"the trim sweep must measure codes {TRIM_ZERO - 1} and {TRIM_ZERO}")
    sweeps = {"up": [code for code in codes if code >= TRIM_ZERO],
              "down": [code for code in codes if code < TRIM_ZERO][::-1]}
    length = max(len(walk) for walk in sweeps.values())
    return {name: walk + walk[-1:] * (length - len(walk)) for name, walk in sweeps.items()}


def worst_step(values):
    """The smallest step from one code to the next, which is negative where the table falls, and the code it
    starts from."""
    steps = np.diff(np.asarray(values, float))
    if steps.size == 0:
        raise BenchError("a table of one code has no step")
    code = int(np.argmin(steps))
    return float(steps[code]), code


def fill_trim(codes, values, count=TRIM_CODES):
    """A value for every code, linear between the measured codes, which must include both ends."""
    codes = np.asarray(codes, int)
    values = np.asarray(values, float)
    if codes.size != values.size or codes.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("trim fill: codes and values do not pair up")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != count - 1:
        raise BenchError(f"trim fill: the measured codes must rise from 0 to {count - 1}")
    return np.interp(np.arange(count), codes, values)


def trim_common_mode(corner, nominal=False):
    """The CTLE output common mode with x = 0, at which the trim decks hold inputs and thresholds."""
    name = "trim_common_nominal" if nominal else "trim_common"
    levels = front_end_levels(corner, name, "Epad pad 0 vref 0 1", False, ["outp", "outn"], nominal=nominal)
    return (levels["outp"] + levels["outn"]) / 2


def measure_zero_threshold(corner, vref_code, pad):
    """vthp - vthn with zero set at `vref_code`, the pad held at `pad` volts: the replica's own offset, which
    calibration trims."""
    levels = front_end_levels(corner, "zero_threshold", f"Vpad pad 0 {pad:.6g}", True, ["vthp", "vthn"], zero=True,
                              vref_code=vref_code)
    return levels["vthp"] - levels["vthn"]


def measure_trim(corner, codes=None):
    """Trip point of a slicer at the measured trim codes, thresholds shorted, at the CTLE output common mode.

    A slicer's trip point depends on its previous decision by a few mV, so every test cycle follows a cycle whose
    input forces a known decision, and the trip points after a 0 and after a 1 are searched separately. Four
    slicers run side by side: after a 0 and after a 1, each walking the codes up from 64 and down from 63. At
    each new code the input jumps by the predicted change of the trip point, so the search starts next to it.
    Each test moves the input by its step towards the trip point. Returns the measured codes, the trip points
    after a 0 and after a 1 at each of them, and the common mode."""
    period = WCK_PERIOD
    codes = sorted(set(TRIM_MEASURED if codes is None else codes))
    sweeps = trim_sweeps(codes)
    steps = trim_schedule(sweeps["up"])
    tests = len(steps)
    cycles = 2 * tests
    stop = cycles * period + STOP_SKEW
    common = trim_common_mode(corner, nominal=True)

    # Cycles alternate: an even cycle forces the decision, the odd one after it is the test. The step changes at
    # the start of each test cycle, away from the gate, which reaches into the next forcing cycle.
    points = [(0.0, 0.0)]
    for test, step in enumerate(steps):
        points += [((2 * test + 1) * period + 1e-12, step), ((2 * test + 3) * period, step)]
    gain = " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in points)
    starts = [0.0] + [2 * (TRIM_WARMUP + len(TRIM_STEPS) * index) * period + 0.05 * period
                      for index in range(1, len(sweeps["up"]))]
    delay, width = TRIM_GATE
    gate_start = 1.5 * period + CLOCK_EDGE / 2 + delay
    lines = [
        f"Vvdd avdd 0 {corner.vdd}",
        "* inputs and thresholds at the CTLE output common mode, x = 0",
        f"Vcommon common 0 {common:.6g}",
        f"Vclk clk 0 PULSE(0 {corner.vdd} {period / 2:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{period / 2 - CLOCK_EDGE:.4g} {period:.4g})",
        f"Vgain gain 0 PWL({gain})",
        f"Vgate gate 0 PULSE(0 1 {gate_start:.4g} 5p 5p {width - 5e-12:.4g} {2 * period:.4g})"]
    for sweep, walk in sweeps.items():
        trims = " ".join(f"trim_{sweep}{index}" for index in range(6, -1, -1))
        lines += pwl_bits(f"trim_{sweep}", 7, walk, starts, corner.vdd)
        guess, level = [(0.0, 0.0)], 0.0
        for start, before, after in zip(starts[1:], walk, walk[1:]):
            guess.append((start, level))
            level += TRIM_SLOPE * (after - before)
            guess.append((start + CLOCK_EDGE, level))
        lines.append(f"Vguess_{sweep} guess_{sweep} 0 PWL("
                     + " ".join(f"{when * 1e12:.3f}p {value:.6g}" for when, value in guess) + ")")
        for after, sign in [("0", -1), ("1", 1)]:
            name = f"{sweep}{after}"
            lines += [
                f"Xslicer_{name} in_{name}p in_{name}n common common clk q_{name} qb_{name} {trims} avdd 0 slicer",
                f"Cq_{name} q_{name} 0 {{1f + 2f*wire*cfac}}", f"Cqb_{name} qb_{name} 0 {{1f + 2f*wire*cfac}}",
                f"Vforce_{name} force_{name} 0 PULSE(0 {sign * TRIM_FORCE:g} {0.05 * period:.4g} {CLOCK_EDGE:.4g} "
                f"{CLOCK_EDGE:.4g} {period - 2 * CLOCK_EDGE:.4g} {2 * period:.4g})",
                f"Bsearch_{name} search_{name} 0 I = v(gain) * v(gate) * (v(q_{name}) - v(qb_{name})) / {corner.vdd}"
                f" * {1e-12 / width:g}",
                f"Csearch_{name} search_{name} 0 1p", f"Rsearch_{name} search_{name} 0 1G",
                f"Bin_{name} in_{name} 0 V = v(search_{name}) + v(guess_{sweep}) + v(force_{name})",
                f"Einp_{name} in_{name}p common in_{name} 0 0.5", f"Einn_{name} in_{name}n common in_{name} 0 -0.5"]
    names = [f"guess_{sweep}" for sweep in sweeps]
    names += [f"{kind}_{sweep}{after}" for sweep in sweeps for after in "01" for kind in ("search", "q", "qb")]
    # A 3 ps step limit moves the trip points by up to 12 mV.
    lines += [".control", f"tran 1p {stop:.6g} 0 2p", "set wr_singlescale", "set wr_vecnames",
              "wrdata trim.txt " + " ".join(f"v({name})" for name in names), "echo ANALYSIS_END DONE", ".endc"]
    run_ngspice(corner, "trim", "\n".join(lines), nominal=True)
    waves = read_wrdata(corner.folder / "trim.txt", names, stop=stop)

    trips = {"0": {}, "1": {}}
    edges = np.arange(cycles) * period + period / 2 + CLOCK_EDGE / 2
    for sweep, walk in sweeps.items():
        for after in "01":
            name = f"{sweep}{after}"
            inputs = np.interp(edges[1::2], waves["time"], waves[f"search_{name}"] + waves[f"guess_{sweep}"])
            held = np.interp(edges + period - 20e-12, waves["time"], waves[f"q_{name}"] - waves[f"qb_{name}"])
            if np.any(np.abs(held) < 0.5 * corner.vdd):
                raise BenchError(f"slicer {name}: a decision did not resolve within its cycle")
            if np.any((held[0::2] > 0) != (after == "1")):
                raise BenchError(f"slicer {name}: a forcing cycle did not give a {after}")
            for code, trip in zip(walk, search_trips(inputs, held[1::2] > 0, walk)):
                trips[after].setdefault(code, trip)
    return (np.array(codes), np.array([trips["0"][code] for code in codes]),
            np.array([trips["1"][code] for code in codes]), common)


def search_trips(inputs, decisions, codes):
    """Trip point of each code from the input and the decision of every test, the first code's coarse tests
    included."""
    if len(inputs) != len(decisions) or len(inputs) != len(trim_schedule(codes)):
        raise BenchError(f"the search ran {len(inputs)} tests, expected {len(trim_schedule(codes))}")
    trips = []
    for index, code in enumerate(codes):
        last = TRIM_WARMUP + len(TRIM_STEPS) * (index + 1)
        first = last - len(TRIM_STEPS)
        trips.append(trip_point(inputs[first:last], decisions[first:last], f"trim code {code}"))
    return trips


def trip_point(inputs, decisions, label="trip point"):
    """Midway between the highest input that gave a 0 and the lowest that gave a 1."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if inputs.size != decisions.size or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise BenchError(f"{label}: inputs and decisions do not pair up")
    if decisions.all() or not decisions.any():
        raise BenchError(f"{label}: the search never crossed the trip point, all decisions {int(decisions[0])}")
    below, above = inputs[~decisions].max(), inputs[decisions].min()
    if below > above + 0.1e-3:
        raise BenchError(f"{label}: a 0 at {below * 1e3:.2f} mV lies above a 1 at {above * 1e3:.2f} mV")
    return float((below + above) / 2)


# ---------------------------------------------------------------- trip points of the lane's slicers

SLICERS = 6
# Steps of the per-slicer search, halving from 64 mV, so it reaches 128 mV either side of its start.
SLICER_STEPS = [64e-3 / 2 ** index for index in range(12)]
# The forcing level of a test is at least this many of its steps, so it forces the decision even while the
# coarse tests are still far from the trip point. The fine tests force at TRIM_FORCE, as the trim sweep does.
SLICER_FORCE_RATIO = 4


def slicer_schedule():
    """Step and forcing level of every test of the per-slicer search."""
    return [(step, max(TRIM_FORCE, SLICER_FORCE_RATIO * step)) for step in SLICER_STEPS]


# Reference pins of each lane slicer in analog/lane.sp: the lower slicers take vthn on their positive pin and the
# edge slicers take vthp on both.
LANE_REFERENCES = [("vthp", "vthn"), ("vthn", "vthp"), ("vthp", "vthn"), ("vthn", "vthp"), ("vthp", "vthp"),
                   ("vthp", "vthp")]


def slicer_bank(own_trims=False, lane_loads=False, references=False):
    """The six slicers under the lane's own names, Xslicer0 to Xslicer5 inside a subcircuit placed as Xlane,
    each with its own input pair and outputs, refp and refn on one common net. The trim bus is shared, or with
    `own_trims` each slicer has its own (trim3_6 to trim3_0 for Xslicer3). With `lane_loads` each q carries its
    route to the demux and the gates of the demux's input stage, and each qb its local net, as in the lane.

    A mismatch transform draws by device path (xlane.xslicer3.ninp), so these names give each slicer the same
    draws as in the lane deck. Keep them in step with analog/lane.sp."""
    def trims(slicer):
        prefix = f"trim{slicer}_" if own_trims else "trim"
        return " ".join(f"{prefix}{index}" for index in range(6, -1, -1))

    def pins(slicer):
        return " ".join(LANE_REFERENCES[slicer]) if references else "common common"

    buses = " ".join(trims(slicer) for slicer in range(SLICERS)) if own_trims else trims(0)
    ports = " ".join(f"inp{slicer} inn{slicer} q{slicer} qb{slicer}" for slicer in range(SLICERS))
    thresholds = "vthp vthn " if references else ""
    lines = [f".subckt lane_slicers {ports} common {thresholds}clk {buses} vdd vss"]
    lines += [f"Xslicer{slicer} inp{slicer} inn{slicer} {pins(slicer)} clk q{slicer} qb{slicer} {trims(slicer)} vdd vss "
              "slicer" for slicer in range(SLICERS)]
    if lane_loads:
        for slicer in range(SLICERS):
            lines += [f"Croute_d{slicer} q{slicer} vss {{0.2f*10*wire*cfac}}",
                      f"Ndemux_p{slicer} vdd q{slicer} vdd vdd pmos_lvt l=21n nfin=2",
                      f"Ndemux_n{slicer} vss q{slicer} vss vss nmos_lvt l=21n nfin=1",
                      f"Clocal_db{slicer} qb{slicer} vss {{0.15f*wire*cfac}}"]
    lines.append(".ends lane_slicers")
    nodes = " ".join(f"in{slicer}p in{slicer}n q{slicer} qb{slicer}" for slicer in range(SLICERS))
    return "\n".join(lines), f"Xlane {nodes} common {thresholds}clk {buses} avdd 0 lane_slicers"


def measure_slicer_trips(corner, code=TRIM_ZERO, starts=None, steps=None, lane_loads=False, levels=None,
                         name="slicer_trips"):
    """Trip point of each of the lane's six slicers at one trim code, or at a code a slicer, thresholds shorted,
    at the CTLE output common mode, from one transient. The outputs carry 1f + 2f*wire*cfac each, as in the trim
    table's deck, or their loads in the lane (slicer_bank).

    Each slicer takes its tests in groups of four cycles: a cycle forcing a 0, the test after a 0, a cycle forcing
    a 1 and the test after a 1, with one search for each kind of test. Both searches start at the trip point that
    TRIM_SLOPE predicts for the code, or at each slicer's entry of `starts` (volts). They reach 128 mV either side
    of it with the default SLICER_STEPS, or the sum of all but the last of `steps`. Returns the trip points (the
    mean of both), those after a 0 and those after a 1, one a slicer.

    With `levels` (volts of vthp, vthn and the inputs' common mode, by name) each slicer takes its references as it
    does in the lane, so a trip point is that slicer's own threshold at the CTLE output."""
    shared = isinstance(code, numbers.Integral)
    codes = [int(code)] * SLICERS if shared else [int(value) for value in code]
    if len(codes) != SLICERS:
        raise BenchError(f"{len(codes)} trim codes for {SLICERS} slicers")
    for value in codes:
        if not 0 <= value < TRIM_CODES:
            raise BenchError(f"trim code {value} is not in 0 to {TRIM_CODES - 1}")
    if starts is None:
        starts = [TRIM_SLOPE * (value - TRIM_ZERO) for value in codes]
    starts = np.asarray(starts, float)
    if starts.shape != (SLICERS,) or not np.all(np.isfinite(starts)):
        raise BenchError(f"the searches need one start a slicer, not {starts!r}")
    period = WCK_PERIOD
    schedule = slicer_schedule() if steps is None else [(step, max(TRIM_FORCE, SLICER_FORCE_RATIO * step))
                                                        for step in steps]
    if not schedule or any(not step > 0 for step, _ in schedule):
        raise BenchError("the slicer search needs steps above zero")
    cycles = 4 * len(schedule)
    stop = (cycles + 0.5) * period + STOP_SKEW
    common = trim_common_mode(corner) if levels is None else levels["common"]
    thresholds = [] if levels is None else [f"Vvthp vthp 0 {levels['vthp']:.6g}", f"Vvthn vthn 0 {levels['vthn']:.6g}"]

    # The step changes in the first cycle of a group, when neither gate is open, and the forcing level in the
    # last cycle of the group before, when no input is being forced.
    gains, forces = [(0.0, schedule[0][0])], [(0.0, schedule[0][1])]
    for test, (step, force) in enumerate(schedule[1:], start=1):
        group = 4 * test * period
        gains += [(group + 0.4 * period, gains[-1][1]), (group + 0.4 * period + 5e-12, step)]
        forces += [(group - 0.6 * period, forces[-1][1]), (group - 0.6 * period + 5e-12, force)]
    delay, width = TRIM_GATE
    subcircuit, instance = slicer_bank(own_trims=not shared, lane_loads=lane_loads, references=levels is not None)
    if shared:
        trim_sources = bit_sources("trim", 7, codes[0], corner.vdd)
    else:
        trim_sources = [line for slicer in range(SLICERS)
                        for line in bit_sources(f"trim{slicer}_", 7, codes[slicer], corner.vdd)]
    lines = [
        subcircuit,
        f"Vvdd avdd 0 {corner.vdd}",
        "* inputs, and without levels the thresholds too, at the CTLE output common mode",
        f"Vcommon common 0 {common:.6g}",
        *thresholds,
        *trim_sources,
        f"Vclk clk 0 PULSE(0 {corner.vdd} {period / 2:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{period / 2 - CLOCK_EDGE:.4g} {period:.4g})",
        "Vgain gain 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in gains) + ")",
        "Vlevel level 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in forces) + ")",
        "* force is high in the forcing cycles, and after is high in both cycles of each test after a 1",
        f"Vforce force 0 PULSE(0 1 {0.05 * period:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{period - 2 * CLOCK_EDGE:.4g} {2 * period:.4g})",
        f"Vafter after 0 PULSE(0 1 {2.05 * period:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{2 * period - CLOCK_EDGE:.4g} {4 * period:.4g})",
        *[f"Vgate{after} gate{after} 0 PULSE(0 1 {(1.5 + 2 * after) * period + CLOCK_EDGE / 2 + delay:.4g} 5p 5p "
          f"{width - 5e-12:.4g} {4 * period:.4g})" for after in (0, 1)],
        instance]
    for slicer in range(SLICERS):
        output = f"(v(q{slicer}) - v(qb{slicer})) / {corner.vdd} * {1e-12 / width:g}"
        if not lane_loads:
            lines += [f"Cq{slicer} q{slicer} 0 {{1f + 2f*wire*cfac}}", f"Cqb{slicer} qb{slicer} 0 {{1f + 2f*wire*cfac}}"]
        lines += [
            *[f"Bsearch{slicer}_{after} search{slicer}_{after} 0 I = v(gain) * v(gate{after}) * {output}"
              for after in (0, 1)],
            *[f"Csearch{slicer}_{after} search{slicer}_{after} 0 1p" for after in (0, 1)],
            *[f"Rsearch{slicer}_{after} search{slicer}_{after} 0 1G" for after in (0, 1)],
            f"Bin{slicer} in{slicer} 0 V = {starts[slicer]:.6g} + (1 - v(after)) * (v(search{slicer}_0) - v(level) *"
            f" v(force)) + v(after) * (v(search{slicer}_1) + v(level) * v(force))",
            f"Einp{slicer} in{slicer}p common in{slicer} 0 0.5", f"Einn{slicer} in{slicer}n common in{slicer} 0 -0.5"]
    names = [f"{kind}{slicer}{suffix}" for slicer in range(SLICERS)
             for kind, suffix in [("search", "_0"), ("search", "_1"), ("q", ""), ("qb", "")]]
    lines += [".control", f"tran 1p {stop:.6g} 0 2p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in names), "echo ANALYSIS_END DONE", ".endc"]
    run_ngspice(corner, name, "\n".join(lines))
    waves = read_wrdata(corner.folder / f"{name}.txt", names, stop=stop)
    return tuple(trips + starts for trips in slicer_trips(waves, 0.0, corner.vdd, len(schedule)))


def working_thresholds(corner, trims, vref_code, scale_code, pad):
    """Each lane slicer's own threshold at the CTLE output with its trim code, its references at their lane levels
    for vref_code and scale with the pad held at `pad` volts, and the inputs at the CTLE output's common mode there.
    Returns the thresholds (mean of after-0 and after-1, volts), the levels and the scale's threshold."""
    levels = front_end_levels(corner, "working_levels", f"Vpad pad 0 {pad:.6g}", True, ["vthp", "vthn", "outp", "outn"],
                              vref_code=vref_code, scale_code=scale_code)
    threshold = levels["vthp"] - levels["vthn"]
    held = {"vthp": levels["vthp"], "vthn": levels["vthn"], "common": (levels["outp"] + levels["outn"]) / 2}
    sides = [1, -1, 1, -1, 0, 0]
    starts = [side * threshold + TRIM_SLOPE * (code - TRIM_ZERO) for side, code in zip(sides, trims)]
    trips, _, _ = measure_slicer_trips(corner, list(trims), starts=starts, lane_loads=True, levels=held,
                                       name="working_trips")
    return np.asarray(trips), held, threshold


def slicer_trips(waves, start, vdd, tests):
    """Trip points of the six slicers from the waveforms of their searches: the mean, after a 0 and after a 1."""
    period = WCK_PERIOD
    cycles = 4 * tests
    edges = np.arange(cycles) * period + period / 2 + CLOCK_EDGE / 2
    if waves["time"].size < 2 or waves["time"][-1] < edges[-1] + period - 20e-12:
        raise BenchError(f"the slicer waveforms end before the last of their {tests} tests")
    after_zero, after_one = [], []
    for slicer in range(SLICERS):
        held = np.interp(edges + period - 20e-12, waves["time"], waves[f"q{slicer}"] - waves[f"qb{slicer}"])
        if np.any(np.abs(held) < 0.5 * vdd):
            raise BenchError(f"slicer {slicer}: a decision did not resolve within its cycle")
        if np.any(held[0::4] > 0) or np.any(held[2::4] < 0):
            raise BenchError(f"slicer {slicer}: a forcing cycle did not give the decision wanted")
        for found, after, offset in [(after_zero, 0, 1), (after_one, 1, 3)]:
            inputs = start + np.interp(edges[offset::4], waves["time"], waves[f"search{slicer}_{after}"])
            found.append(trip_point(inputs, held[offset::4] > 0, f"slicer {slicer} after a {after}"))
    after_zero, after_one = np.array(after_zero), np.array(after_one)
    return (after_zero + after_one) / 2, after_zero, after_one


# ---------------------------------------------------------------- the CTLE's load

LOAD_HZ = 1e9


def measure_load(corner, common, thresholds):
    """Capacitance on outp and on outn of the routes to the slicers and the six slicers' inputs, trims at 64, at the
    CTLE output's common mode and the references' levels (volts), from AC runs (farads). A slicer's input capacitance
    is about three times larger while its clock is high, and each clock is high for half of its period, so the load is
    the mean of the runs with the clocks low and high. The slicers carry the draws of the lane's own."""
    subcircuit, instance = slicer_bank(lane_loads=True, references=True)
    inputs = " ".join(f"in{slicer}p in{slicer}n q{slicer} qb{slicer}" for slicer in range(SLICERS))
    if inputs not in instance:
        raise BenchError("the slicer bank's instance does not list its inputs as expected")
    instance = instance.replace(inputs, " ".join(f"outp outn q{slicer} qb{slicer}" for slicer in range(SLICERS)))
    found = {}
    for side in ("outp", "outn"):
        readings = []
        for clock, level in (("low", 0.0), ("high", corner.vdd)):
            name = f"ctle_load_{side}_{clock}"
            lines = [subcircuit, f"Vvdd avdd 0 {corner.vdd}",
                     f"Voutp outp 0 DC {common:.6g}" + (" AC 1" if side == "outp" else ""),
                     f"Voutn outn 0 DC {common:.6g}" + (" AC 1" if side == "outn" else ""),
                     f"Vcommon common 0 {common:.6g}",
                     f"Vvthp vthp 0 {thresholds[0]:.6g}", f"Vvthn vthn 0 {thresholds[1]:.6g}", f"Vclk clk 0 {level:g}",
                     *bit_sources("trim", 7, TRIM_ZERO, corner.vdd),
                     instance,
                     "Croute_outp outp 0 {0.2f*15*wire*cfac}", "Croute_outn outn 0 {0.2f*15*wire*cfac}",
                     ".control", f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
                     f"let load = imag(i(v{side})) / (2 * pi * {LOAD_HZ:g})", "echo LOAD $&load",
                     "echo ANALYSIS_END DONE", ".endc"]
            text = run_ngspice(corner, name, "\n".join(lines))
            value = re.findall(rf"^LOAD ({NUMBER})\s*$", text, re.M)
            if len(value) != 1:
                raise BenchError(f"the {name} deck printed no load")
            # the source sinks the capacitors' current, so it reads negative
            reading = -float(value[0])
            if not reading > 0:
                raise BenchError(f"the load on {side} with the clocks {clock} reads {reading:.3g} F")
            readings.append(reading)
        found[side] = sum(readings) / len(readings)
    return found


# vref codes and pad range of the CTLE's DC record: the ends and the middle of vref's range, and the pad from 100 mV
# below the lowest level to the top of the pad's swing
SWEEP_CODES = (0, 32, 63)
SWEEP_PAD = (-0.45, 0.05, 0.01)


def measure_ctle_sweep(corner):
    """The CTLE output at DC against the pad at a few vref codes, the front end with its loads: rows of pad, vref and
    outp - outn (volts)."""
    below, above, step = SWEEP_PAD
    first, last = corner.vddq + below, corner.vddq + above
    count = int(round((last - first) / step)) + 1
    rows = []
    for code in SWEEP_CODES:
        name = f"ctle_sweep_{code}"
        body = "\n".join([
            *front_end(corner, f"Vpad pad 0 {first:.6g}"),
            *bit_sources("vref_code", 6, code, corner.vdd),
            *bit_sources("scale", 4, SCALE_CODE_DEFAULT, corner.vdd),
            ".control", f"dc Vpad {first:.6g} {last:.6g} {step:g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(pad) v(vref) v(outp) v(outn)", "echo ANALYSIS_END DONE", ".endc"])
        run_ngspice(corner, name, body)
        waves = ctle_tables.read_sweep(corner.folder / f"{name}.txt", ["pad", "vref", "outp", "outn"])
        if waves["sweep"].size != count:
            raise BenchError(f"the {name} sweep gave {waves['sweep'].size} points, not {count}")
        rows += [[pad, vref, outp - outn] for pad, vref, outp, outn in
                 zip(waves["pad"], waves["vref"], waves["outp"], waves["outn"])]
    return rows


# ---------------------------------------------------------------- table files

COLUMNS = {
    "pulse.txt": ["t_ps", "v_mv"],
    "ctle_n1.txt": ["id_ua", "qg_fc", "qd_fc", "qs_fc"],
    "ctle_n2.txt": ["id_ua", "qg_fc", "qd_fc", "qs_fc"],
    "ctle_switch.txt": ["i_ua", "q_fc"],
    "ctle_step.txt": ["t_ps", "pad_mv", "vref_mv", "out_mv"],
    "ctle_sweep.txt": ["pad_mv", "vref_mv", "out_mv"],
    "vref.txt": ["code", "vref_mv"],
    "scale.txt": ["code", "threshold_mv"],
    "trim.txt": ["code", "trip_mv"],
    "pi.txt": ["code", "ckd_ps", "ckdb_ps", "cke_ps", "ckeb_ps"],
    "offset.txt": ["slicer", "offset_mv"],
}
ROWS = {"vref.txt": CODES, "scale.txt": SCALES, "trim.txt": TRIM_CODES, "pi.txt": CODES, "offset.txt": SLICERS,
        "ctle_n1.txt": int(np.prod([count for _, _, count in ctle_tables.PAIR_AXES.values()])),
        "ctle_n2.txt": int(np.prod([count for _, _, count in ctle_tables.PAIR_AXES.values()]))}
CORNER_KEYS = ["ui_ps", "wck_period_ps", "launch_ps", "pad_mid_mv", "vref_tau_ps", "pulse_step_ps", "zero_threshold_mv"]
CTLE_KEYS = ["vdd_mv", *ctle_tables.ELEMENTS, "c_outp_ff", "c_outn_ff",
             *(f"pair_{name}_{part}" for name in ctle_tables.PAIR_AXES for part in ("first_mv", "step_mv", "count")),
             "switch_first_mv", "switch_step_mv", "switch_count"]
KEY_FILES = {"corner.txt": CORNER_KEYS, "ctle.txt": CTLE_KEYS}
# The pulse table ends once the response stays below this share of its peak.
PULSE_TAIL = 1e-4
PULSE_QUIET = 4 * UI


def check_table(name, rows):
    """Refuse a table that the model could not use: wrong shape, a number missing, or out of order."""
    if name in KEY_FILES:
        keys = [row[0] if len(row) == 2 else None for row in rows]
        if keys != KEY_FILES[name]:
            raise BenchError(f"{name} holds {keys}, expected {KEY_FILES[name]}")
        if not all(isinstance(value, numbers.Real) and np.isfinite(value) for _, value in rows):
            raise BenchError(f"{name} holds a value that is not a number")
        return
    if name not in COLUMNS:
        raise BenchError(f"no table is called {name}")
    width = len(COLUMNS[name])
    if any(len(row) != width for row in rows):
        raise BenchError(f"{name} rows do not all have {width} columns")
    if not all(isinstance(value, numbers.Real) for row in rows for value in row):
        raise BenchError(f"{name} holds a value that is not a number")
    table = np.array(rows, float).reshape(len(rows), width)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{name} holds a value that is not a number")
    if name in ROWS:
        if table.shape[0] != ROWS[name]:
            raise BenchError(f"{name} has {table.shape[0]} rows, expected {ROWS[name]}")
        if not name.startswith("ctle_") and not np.array_equal(table[:, 0], np.arange(ROWS[name])):
            raise BenchError(f"{name} codes are not 0 to {ROWS[name] - 1} in order")
    if name == "ctle_switch.txt" and round(np.sqrt(table.shape[0])) ** 2 != table.shape[0]:
        raise BenchError(f"ctle_switch.txt has {table.shape[0]} rows, not a square grid")
    rising = {"vref.txt": [1], "scale.txt": [1], "pi.txt": [1, 2, 3, 4]}
    for column in rising.get(name, []):
        if np.any(np.diff(table[:, column]) <= 0):
            raise BenchError(f"{name} column {COLUMNS[name][column]} does not rise at every row")
    if name == "pulse.txt":
        if table.shape[0] < 8 * UI * 1e12:
            raise BenchError(f"pulse.txt has {table.shape[0]} rows, fewer than eight symbols")
        if not np.array_equal(table[:, 0], np.arange(table.shape[0])):
            raise BenchError("pulse.txt times are not 0, 1, 2 ... ps")
    if name == "pi.txt":
        if np.any(table[-1, 1:] - table[0, 1:] >= WCK_PERIOD * 1e12):
            raise BenchError("pi.txt spans a whole period or more")
        # A swapped or misnamed column breaks the order. The duty-cycle and quadrature errors are the
        # interpolator's own, judged by its bench, and the model carries them as measured.
        phases = table[:, 1:] * 1e-12
        after_ckd = np.mod(phases[:, [2, 1, 3]] - phases[:, :1], WCK_PERIOD)
        in_order = np.all(np.diff(after_ckd, axis=1) > 0, axis=1) & (after_ckd[:, 0] > 0)
        if not np.all(in_order) or np.any(np.abs(pi_spacing_error(phases)) >= WCK_PERIOD / 4):
            raise BenchError("pi.txt columns are not in the order ckd, cke, ckdb, ckeb, each less than a quarter "
                             "period from its place")


def pi_spacing_error(phases, period=WCK_PERIOD):
    """Each row's cke, ckdb and ckeb against a quarter, a half and three quarters of a period after its ckd, in
    [-period/2, period/2). Phases are in seconds, columns in the order of PI_COLUMNS."""
    phases = np.asarray(phases, float)
    columns = {name: phases[:, index] for index, name in enumerate(PI_COLUMNS)}
    return np.column_stack([wrap(columns[name] - columns["ckd"] - share * period, period)
                            for name, share in (("cke", 0.25), ("ckdb", 0.5), ("ckeb", 0.75))])


def worst_signed(values):
    """The value of largest magnitude, its sign kept."""
    values = np.ravel(np.asarray(values, float))
    if values.size == 0:
        raise BenchError("no value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def write_table(path, comments, rows):
    """Check a table and write it with its comment lines and its column names."""
    path = Path(path)
    check_table(path.name, rows)
    lines = [f"# {line}" for line in comments]
    if path.name in KEY_FILES:
        lines += [f"{key} {value:.7g}" for key, value in rows]
    elif path.name.startswith("ctle_"):
        lines.append("# " + " ".join(COLUMNS[path.name]))
        lines += [" ".join(f"{value:.7g}" for value in row) for row in rows]
    else:
        lines.append("# " + " ".join(COLUMNS[path.name]))
        for row in rows:
            lines.append(" ".join(f"{int(value)}" if index == 0 else f"{value:.6f}" for index, value in enumerate(row)))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of a table file; a line that is not all numbers (or a key and a number in corner.txt) is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if path.name in KEY_FILES:
                if len(words) != 2:
                    raise ValueError
                rows.append((words[0], float(words[1])))
            else:
                rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path} line {number} cannot be read: {line[:60]!r}") from None
    check_table(path.name, rows)
    return rows


# ---------------------------------------------------------------- fingerprint

TABLE_FILES = [*COLUMNS, *KEY_FILES]
# Netlists that the table decks include from bench/ rather than from analog/
DECK_PARTS = ["bench/parts/channel.sp"]
FINGERPRINT_TEXT = "Fingerprint of the netlists, the table generator and the simulator options: sha256"
FINGERPRINT = re.compile(rf"^# {re.escape(FINGERPRINT_TEXT)} ([0-9a-f]{{64}})$", re.M)


def generator_files(root=ROOT):
    """tables.py and every module of bench/ that it imports, directly or through another module."""
    bench = Path(root) / "bench"
    found, waiting = set(), [bench / "lib" / "tables.py"]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        found.add(path)
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names = [node.module, *(f"{node.module}.{alias.name}" for alias in node.names)]
            else:
                continue
            waiting += [module for module in (bench.joinpath(*name.split(".")).with_suffix(".py") for name in names)
                        if module.is_file()]
    return sorted(found)


def fingerprint(root=ROOT):
    """sha256 of analog/*.sp, the files of bench/ that build the table decks and signoff's simulator options."""
    root = Path(root)
    files = sorted((root / "analog").glob("*.sp")) + generator_files(root) + [root / part for part in DECK_PARTS]
    digest = hashlib.sha256()
    for path in files:
        if not path.is_file():
            raise BenchError(f"no file {path} to take the fingerprint of")
        data = path.read_bytes()
        digest.update(f"{path.relative_to(root).as_posix()} {len(data)}\n".encode())
        digest.update(data)
    digest.update(f"options {spice_options(root)}\n".encode())
    return digest.hexdigest()


def table_fingerprints(folder):
    """The fingerprint line of every table file in a folder, None for a file without one."""
    found = {}
    for name in TABLE_FILES:
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"no table file {path}")
        values = FINGERPRINT.findall(path.read_text())
        if len(values) > 1:
            raise BenchError(f"{path} has {len(values)} fingerprint lines")
        found[name] = values[0] if values else None
    return found


def pulse_rows(times, values):
    """The pulse at 1 ps from its launch, cut where it has died out; refuses one still ringing at its end."""
    times, values = np.asarray(times), np.asarray(values)
    if times.size < 2 or times.size != values.size:
        raise BenchError("pulse: waveform missing or garbled")
    grid = np.arange(0, int(np.floor(times[-1] * 1e12)) + 1)
    samples = np.interp(grid * 1e-12, times, values)
    peak = np.max(np.abs(samples))
    if not peak > 0:
        raise BenchError("pulse: the response is flat")
    loud = np.nonzero(np.abs(samples) > PULSE_TAIL * peak)[0]
    end = loud[-1] + 1
    if grid[-1] - end < PULSE_QUIET * 1e12:
        raise BenchError(f"the pulse has not died out by the end of its run at {grid[-1]} ps")
    symbols = int(np.ceil(end / (UI * 1e12)))
    keep = min(symbols * int(round(UI * 1e12)), grid.size)
    return [[int(t), value * 1e3] for t, value in zip(grid[:keep], samples[:keep])]


# ---------------------------------------------------------------- the table set

PULSE_BEFORE = 24
PULSE_AFTER = 32


def describe(corner):
    return (f"{corner.name} ({corner.process.upper()} models, vdd {corner.vdd:g} V, vddq {corner.vddq:g} V, "
            f"{corner.temp:g} C, rfac {corner.rfac:g}, cfac {corner.cfac:g}, wire {corner.wire:g})")


def measured_note(codes, width=110):
    """Comment lines that list the measured trim codes and say that the others are interpolated."""
    words = (f"Measured at codes {', '.join(str(int(code)) for code in codes)}; every other code is interpolated"
             " linearly between its measured neighbours.").split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append(word)
        else:
            lines[-1] += " " + word
    return lines


def write_tables(corner, folder, pi_every=1):
    """Measure every table at the corner, check each one and only then write the folder. Returns the headline
    figures and the CPU seconds of each measurement. With `pi_every` above 1 the interpolator's sweep takes every
    so many codes and the table fills the codes between in straight lines."""
    # measurements, one deck after another
    stamp = fingerprint()
    found, cpu = {}, {}

    def measure(label, function, *arguments):
        started = cpu_seconds()
        found[label] = function(*arguments)
        cpu[label] = cpu_seconds() - started

    measure("pi", lambda: measure_pi(corner, every=pi_every))
    measure("trim", measure_trim, corner)
    measure("pad_level", measure_pad_level, corner)
    measure("references", measure_references, corner, found["pad_level"])
    measure("pulse", measure_pulse, corner, PULSE_BEFORE, PULSE_AFTER)
    measure("slicer_trips", measure_slicer_trips, corner, TRIM_ZERO)
    measure("ctle_devices", ctle_tables.measure_devices, corner)
    pulse_times, pad_pulse, ctle_pulse, levels, record = found["pulse"]
    common = (levels["outp"] + levels["outn"]) / 2
    measure("ctle_load", measure_load, corner, common, (levels["vthp"], levels["vthn"]))
    measure("zero_threshold", lambda: measure_zero_threshold(corner, found["references"][1], found["pad_level"]))
    measure("ctle_sweep", measure_ctle_sweep, corner)
    pad_level = found["pad_level"]
    if abs(levels["pad"] - pad_level) > 0.1e-3:
        raise BenchError(f"the pad's operating point gives {pad_level * 1e3:.2f} mV, the pulse deck's all-middle start "
                         f"{levels['pad'] * 1e3:.2f} mV")
    pad_mid = pad_level
    elements, pair, switch, (switch_first, switch_step, switch_count) = found["ctle_devices"]
    load = found["ctle_load"]
    vref, reference_code, thresholds, tau = found["references"]
    trim_measured, after_zero, after_one, trim_common = found["trim"]
    trips = fill_trim(trim_measured, (after_zero + after_one) / 2)
    memory = after_one - after_zero
    trim_step, trim_step_code = worst_step(trips)
    slicer_trip, slicer_zero, slicer_one = found["slicer_trips"]
    offsets = slicer_trip - trips[TRIM_ZERO]
    zero_threshold = found["zero_threshold"]
    pi_rows, wck_edge = found["pi"]
    if pi_every > 1:
        pi_rows = fill_pi(pi_rows, pi_every)
    pi_table, pi_steps = unwrap_pi(pi_rows)
    launch = T_SYMBOL0 - wck_edge

    # tables
    ctle_values = [("vdd_mv", corner.vdd * 1e3)]
    ctle_values += [(key, value * (1e15 if key.endswith("_ff") else 1.0)) for key, value in elements.items()]
    ctle_values += [("c_outp_ff", load["outp"] * 1e15), ("c_outn_ff", load["outn"] * 1e15)]
    for name, (first, step, count) in ctle_tables.PAIR_AXES.items():
        ctle_values += [(f"pair_{name}_first_mv", first * 1e3), (f"pair_{name}_step_mv", step * 1e3),
                        (f"pair_{name}_count", count)]
    ctle_values += [("switch_first_mv", switch_first * 1e3), ("switch_step_mv", switch_step * 1e3),
                    ("switch_count", switch_count)]
    tables = {
        "pulse.txt": pulse_rows(pulse_times, pad_pulse),
        "ctle.txt": ctle_values,
        "ctle_n1.txt": (pair["n1"] * [1e6, 1e15, 1e15, 1e15]).tolist(),
        "ctle_n2.txt": (pair["n2"] * [1e6, 1e15, 1e15, 1e15]).tolist(),
        "ctle_switch.txt": (switch * [1e6, 1e15]).tolist(),
        "ctle_step.txt": [[t * 1e12, pad * 1e3, vref * 1e3, out * 1e3]
                          for t, pad, vref, out in zip(record["time"], record["pad"], record["vref"], record["out"])],
        "ctle_sweep.txt": [[pad * 1e3, vref * 1e3, out * 1e3] for pad, vref, out in found["ctle_sweep"]],
        "vref.txt": [[code, value * 1e3] for code, value in enumerate(vref)],
        "scale.txt": [[code, value * 1e3] for code, value in enumerate(thresholds)],
        "trim.txt": [[code, value * 1e3] for code, value in enumerate(trips)],
        "pi.txt": [[code, *(row * 1e12)] for code, row in enumerate(pi_table)],
        "offset.txt": [[slicer, value * 1e3] for slicer, value in enumerate(offsets)],
        "corner.txt": [("ui_ps", UI * 1e12), ("wck_period_ps", WCK_PERIOD * 1e12), ("launch_ps", launch * 1e12),
                       ("pad_mid_mv", pad_mid * 1e3), ("vref_tau_ps", tau * 1e12), ("pulse_step_ps", 1.0),
                       ("zero_threshold_mv", zero_threshold * 1e3)],
    }
    for name, rows in tables.items():
        check_table(name, rows)
    total = sum(cpu.values())
    generated = f"Generated by bench/lib/tables.py at corner {describe(corner)}"
    if corner.seed is None:
        plain = "Schematic netlist of the analog leaf blocks, no mismatch"
        nominal = plain
    else:
        plain = (f"Schematic netlist of the analog leaf blocks, mismatch seed {corner.seed} drawn on every device by its"
                 " path in the lane (bench/lib/mismatch.py)")
        nominal = ("Schematic netlist of the analog leaf blocks, nominal devices: each lane slicer's own offset from"
                   " this table is in offset.txt")
    vgs, vds, vsb = (ctle_tables.PAIR_AXES[name] for name in ("vgs", "vds", "vsb"))
    pair_grid = (f"on a grid of vgs from {vgs[0]:g} V in {vgs[2]} steps of {vgs[1] * 1e3:g} mV (fastest), vds from "
                 f"{vds[0]:g} V in {vds[2]} steps of {vds[1] * 1e3:g} mV and vsb from {vsb[0]:g} V in {vsb[2]} steps of "
                 f"{vsb[1] * 1e3:g} mV, body at ground")
    comments = {
        "pulse.txt": [
            f"{generated} from the deck pulse", plain,
            "Pad voltage of one +1 symbol among middle-level ones minus the all-middle operating point, through the",
            "far-end driver, channel and pad with the CTLE, references and six slicers on it, t from the symbol's",
            f"launch at the driver, cut once it stays below {PULSE_TAIL * 100:g} % of its peak"],
        "ctle.txt": [
            f"{generated} from the decks ctle_devices and ctle_load_*", plain,
            "The ctle's resistors and capacitors at the corner, as ngspice evaluates them in analog/ctle.sp, the",
            "capacitance of the routes and the six slicers' inputs on each output (AC at 1 GHz, the mean of the slicer",
            f"clocks low and high, outputs at their common mode of {common * 1e3:.1f} mV), and the grids of the device",
            "tables"],
        "ctle_n1.txt": [
            f"{generated} from the deck ctle_devices", plain,
            f"The ctle's input device N1 (gate behind the pad switch): DC drain current and terminal charges {pair_grid}"],
        "ctle_n2.txt": [
            f"{generated} from the deck ctle_devices", plain,
            f"The ctle's reference device N2 (gate on vref): DC drain current and terminal charges {pair_grid}"],
        "ctle_switch.txt": [
            f"{generated} from the deck ctle_devices", plain,
            "The pad switch (Nsn, Nsp) and the open park switch (Npn, Npp, vref side at "
            f"{ctle_tables.PARK_VREF_SHARE:g} VDDQ): DC current into",
            f"the pad_gate node and the switches' charge there, on a grid of pad_gate (fastest) and pad from"
            f" {switch_first:g} V in {switch_count} steps of {switch_step * 1e3:g} mV"],
        "ctle_step.txt": [
            f"{generated} from the deck pulse", plain,
            "Record of the transistors for the model's checks, not read by the model: pad, vref and CTLE output",
            "(outp - outn) on a 1 ps grid from the operating point of the all-middle pattern, through one +1 symbol",
            f"launched at {(T_SYMBOL0 + PULSE_BEFORE * UI) * 1e12:.0f} ps and a step to +1 at"
            f" {(T_SYMBOL0 + (PULSE_BEFORE + 1 + PULSE_AFTER) * UI) * 1e12:.0f} ps"],
        "ctle_sweep.txt": [
            f"{generated} from the deck ctle_sweep", plain,
            "Record of the transistors for the model's checks, not read by the model: CTLE output (outp - outn) at DC",
            f"against the pad and vref, the pad swept at vref codes {', '.join(str(code) for code in SWEEP_CODES)}, the"
            " references, six slicers (clocks low) and routes as the load"],
        "vref.txt": [
            f"{generated} from the decks pad_level and references_vref", plain,
            f"vref at the operating point of each code at scale {SCALE_CODE_DEFAULT} with the CTLE as the load (the slicers,"
            " clocks low, draw no DC",
            f"current and are left out), the pad held at its mid level ({pad_level * 1e3:.1f} mV from driver, channel and"
            " termination)"],
        "scale.txt": [
            f"{generated} from the decks pad_level, references_vref and references_scale", plain,
            f"vthp - vthn at the operating point of each scale with zero clear at vref code {reference_code}, the code"
            " nearest the pad's mid",
            f"level, the pad held there ({pad_level * 1e3:.1f} mV), the CTLE as the load and the slicers left out"],
        "trim.txt": [
            f"{generated} from the deck trim", nominal,
            "Differential input at which a slicer's decision changes, refp and refn tied, clocked at 4 GHz,",
            f"inputs and thresholds at the CTLE output common mode with x = 0 ({trim_common * 1e3:.1f} mV).",
            "The trip point depends on the slicer's previous decision, and the table holds the mean of the trip points",
            f"after a 0 and after a 1. At the measured codes, after a 1 it lies {memory.min() * 1e3:.2f} to"
            f" {memory.max() * 1e3:.2f} mV higher than after a 0.",
            f"Every test follows a cycle {TRIM_FORCE * 1e3:.0f} mV to the side that forces the decision wanted, and"
            f" is resolved to {TRIM_STEPS[-1] * 1e3:.3f} mV.",
            f"The smallest step is {trim_step * 1e3:.3f} mV, from code {trim_step_code} to {trim_step_code + 1}. A"
            " step below zero is the slicer's own and is kept.",
            *measured_note(trim_measured)],
        "pi.txt": [
            f"{generated} from the deck pi_sweep", plain,
            "Rising mid-rail crossings of the slicer clocks of the lane's clock path, loaded by the six slicers and",
            "the demux, after the rising mid-rail crossing of wck0 at the lane's pins. The slicer inputs and",
            "thresholds are held at their levels in the whole lane with the pad at 0.75 VDDQ. Code 0 of each column",
            "lies in 0 to 250 ps and each column is unwrapped so that it rises with the code. Code 0 follows code 63",
            f"one period later. Each code is held {(PI_HOLD if pi_every == 1 else PI_THINNED_HOLD) / WCK_PERIOD:g}"
            f" periods and measured over the last"
            f" {PI_WINDOW / WCK_PERIOD:g}. One transient sweeps the codes in the logic's order and ends on code 0,",
            "which must agree with its first hold within 1 ps.",
            *([f"The sweep took every {pi_every}th code, and the codes between are straight lines between their"
               " neighbours, so the steps within a group are equal."] if pi_every > 1 else [])],
        "offset.txt": [
            f"{generated} from the deck slicer_trips", plain,
            f"Trip point of each lane slicer at trim code {TRIM_ZERO} (mean of after-0 and after-1, refp and refn tied, at the",
            f"CTLE output common mode) minus the trim table's at that code ({trips[TRIM_ZERO] * 1e3:.3f} mV), so that",
            "slicer s trips at trim(code) + offset(s). The CTLE's own offset is in its device tables, the replica's",
            "in scale.txt and zero_threshold_mv."],
        "corner.txt": [
            f"{generated} from the decks pad_level, pulse, vref_tau, zero_threshold and pi_sweep", plain,
            f"launch_ps is the launch of symbol 0 at the driver ({T_SYMBOL0 * 1e12:.0f} ps in every lane deck) minus",
            f"the first rising mid-rail crossing of wck0 at the lane's pins ({wck_edge * 1e12:.2f} ps), the zero of pi.txt",
            "pad_mid_mv is the pad voltage at the operating point of driver, channel and termination with the far end"
            " at its middle level",
            f"vref_tau_ps is a first-order fit to vref after its code jumps from {CODES - 1} to 0",
            f"zero_threshold_mv is vthp - vthn with zero set at vref code {reference_code}, the code nearest the pad's"
            f" mid level, the pad held there ({pad_level * 1e3:.1f} mV)",
            "CPU seconds: " + ", ".join(f"{label} {seconds:.1f}" for label, seconds in cpu.items())
            + f", total {total:.1f}"],
    }
    if fingerprint() != stamp:
        raise BenchError("the netlists, the table generator or the simulator options changed while the tables were "
                         "measured")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows in tables.items():
        write_table(folder / name, [comments[name][0], f"{FINGERPRINT_TEXT} {stamp}", *comments[name][1:]], rows)

    # headline figures
    pad = np.array(tables["pulse.txt"])
    pad_peak = int(np.argmax(pad[:, 1]))
    ctle_peak = int(np.argmax(ctle_pulse))
    steps = pi_steps * 1e12
    return {
        "pulse_peak_mv": ctle_pulse[ctle_peak] * 1e3, "pulse_peak_ps": pulse_times[ctle_peak] * 1e12,
        "pad_pulse_peak_mv": pad[pad_peak, 1], "pad_pulse_peak_ps": pad[pad_peak, 0], "pulse_rows": len(pad),
        "pad_mid_mv": pad_mid * 1e3, "launch_ps": launch * 1e12, "wck0_edge_ps": wck_edge * 1e12,
        "ctle_output_mid_mv": (levels["outp"] - levels["outn"]) * 1e3, "ctle_common_mode_mv": common * 1e3,
        "ctle_load_outp_ff": load["outp"] * 1e15, "ctle_load_outn_ff": load["outn"] * 1e15,
        "pad_level_mv": pad_level * 1e3, "reference_vref_code": reference_code,
        "vref_code0_mv": vref[0] * 1e3, "vref_code63_mv": vref[-1] * 1e3,
        "vref_step_min_mv": np.diff(vref).min() * 1e3, "vref_step_max_mv": np.diff(vref).max() * 1e3,
        "threshold_scale0_mv": thresholds[0] * 1e3, "threshold_scale9_mv": thresholds[SCALE_CODE_DEFAULT] * 1e3,
        "threshold_scale15_mv": thresholds[-1] * 1e3, "vref_tau_ps": tau * 1e12,
        "trip_code0_mv": trips[0] * 1e3, "trip_code64_mv": trips[TRIM_ZERO] * 1e3, "trip_code127_mv": trips[-1] * 1e3,
        "trip_step_min_mv": trim_step * 1e3, "trip_step_min_code": trim_step_code,
        "trip_step_max_mv": np.diff(trips).max() * 1e3,
        "trim_common_mode_mv": trim_common * 1e3, "trim_codes_measured": len(trim_measured),
        "trip_memory_min_mv": memory.min() * 1e3, "trip_memory_max_mv": memory.max() * 1e3,
        "slicer_offset_min_mv": offsets.min() * 1e3, "slicer_offset_max_mv": offsets.max() * 1e3,
        "zero_threshold_mv": zero_threshold * 1e3,
        "pi_step_min_ps": steps.min(), "pi_step_max_ps": steps.max(), "pi_every": pi_every,
        "pi_spacing_error_ps": worst_signed(pi_spacing_error(pi_table)) * 1e12,
        "data_to_edge_min_ps": np.min(np.mod(pi_table[:, 2] - pi_table[:, 0], WCK_PERIOD)) * 1e12,
        "data_to_edge_max_ps": np.max(np.mod(pi_table[:, 2] - pi_table[:, 0], WCK_PERIOD)) * 1e12,
        **{f"cpu_{label}_s": seconds for label, seconds in cpu.items()}, "cpu_total_s": total,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure the lane model's tables at one corner.")
    parser.add_argument("folder", type=Path, help="folder the tables are written to")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(CORNERS)}")
    parser.add_argument("--run", type=Path, required=True, help="folder for the decks, waveforms and logs")
    options = parser.parse_args(arguments)
    try:
        corner = corner_from_table(options.corner, options.run.resolve())
        figures = write_tables(corner, options.folder)
    except BenchError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
