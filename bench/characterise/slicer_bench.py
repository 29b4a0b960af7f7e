#!/usr/bin/env python3
"""Block bench of the slicer at one corner and wire load."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError, cpu_seconds  # noqa: E402
from lib.corners import CORNERS  # noqa: E402
from lib.lane_constants import SCALE_CODE_DEFAULT, STOP_SKEW, TRIM_ZERO, UI, VREF_CODE_DEFAULT, WCK_PERIOD  # noqa: E402
from lib.simulation import read_wrdata, run_ngspice  # noqa: E402

HELP = """Nominal devices, outputs loaded as in the lane. The trim is measured at codes 0, 1, 126 and 127 and on
both sides of every carry: into bits 1 to 4 of the binary part in each of the four thermometer segments
(32k + 1 to 32k + 2, 32k + 3 to 32k + 4, 32k + 7 to 32k + 8 and 32k + 15 to 32k + 16) and into the thermometer
part (31 to 32, 63 to 64 and 95 to 96), 41 codes in all. A code's offset is the mean of its trip points after a 0
and after a 1, searched at the CTLE output's common mode with the thresholds shorted there. Clock-to-q, aperture
and power are taken at code 64, and kickback on the CTLE's own outputs."""

PERIOD = WCK_PERIOD
CLOCK_EDGE = tables.CLOCK_EDGE
SLICERS = tables.SLICERS
CODES = tables.TRIM_CODES

# The test that is not searched in a clock-to-q trip's deck is held this far beyond the search's start.
HOLD = 30e-3
# clock-to-q inputs beyond the trip point, and the cycles of its deck
OVERDRIVES = {"10mv": 10e-3, "0p1mv": 0.1e-3}
TIMING_CYCLES = 16
TIMING_WARMUP = 4

# Aperture: a step of twice APERTURE_STEP on the input, moved across the clock edge. The outer shifts read the
# balance with the step wholly before and wholly after the decision.
APERTURE_STEP = 10e-3
APERTURE_OUTER = (-50e-12, 60e-12)
APERTURE_SHIFTS = np.arange(-8, 16) * 1e-12
# The search reaches 32 mV either side of the trip point at code 64 and ends 0.03 mV apart.
APERTURE_STEPS = [16e-3 / 2 ** index for index in range(10)]

KICKBACK_CYCLES = 10
KICKBACK_WARMUP = 3
# The decision alternates every cycle, driven by this differential on the threshold pins, either way.
KICKBACK_THRESHOLD = 40e-3
# Sampling instants after the test slicer's own: the next slicer's, the other two and its own next.
LANE_INSTANTS = [UI / 2, UI, 1.5 * UI, 2 * UI]
# the even edge slicer, on cke, whose threshold pins both take vthp in the lane
KICKBACK_SLICER = 4


# ---------------------------------------------------------------- codes and trim figures

def carry_codes():
    """The trim codes the bench measures: both ends and both sides of every carry."""
    codes = {0, 1, CODES - 2, CODES - 1}
    for segment in range(0, CODES, 32):
        for bit in range(1, 6):
            below = segment + 2 ** bit - 1
            if below + 1 < CODES:
                codes |= {below, below + 1}
    return sorted(codes)


def code_decks(codes):
    """The codes in decks of at most six, each run of consecutive codes in one deck, so that every single step is
    read within one transient. Trip points move by up to about 0.3 mV from one deck to another with the time
    steps, which would swamp a step read across two decks."""
    codes = sorted(set(int(code) for code in codes))
    if not codes:
        raise BenchError("no trim codes to measure")
    runs = [[codes[0]]]
    for code in codes[1:]:
        if code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    decks = []
    for run in sorted(runs, key=len, reverse=True):
        if len(run) > SLICERS:
            raise BenchError(f"the run of codes {run[0]} to {run[-1]} does not fit one deck of {SLICERS}")
        deck = next((deck for deck in decks if len(deck) + len(run) <= SLICERS), None)
        if deck is None:
            decks.append(list(run))
        else:
            deck.extend(run)
    return [sorted(deck) for deck in decks]


def trim_figures(codes, offsets):
    """Offsets at 0, 64 and 127, range either side of 64, mean and largest step, and whether the offset rises
    at every measured code. The largest step is taken over pairs of adjacent codes only. Volts in, mV out."""
    codes, offsets = np.asarray(codes, int), np.asarray(offsets, float)
    if codes.size != offsets.size or codes.size < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError("trim figures: codes and offsets do not pair up")
    if np.any(np.diff(codes) <= 0):
        raise BenchError("trim figures: the codes must rise")
    needed = {0, TRIM_ZERO, CODES - 1}
    if not needed <= set(codes.tolist()):
        raise BenchError(f"trim figures: codes {sorted(needed)} must be measured")
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if adjacent.size == 0:
        raise BenchError("trim figures: no two adjacent codes were measured")
    steps = np.diff(offsets)[adjacent]
    largest = int(np.argmax(steps))
    level = dict(zip(codes.tolist(), offsets))
    return {
        "offset_code0_mv": level[0] * 1e3,
        "offset_code64_mv": level[TRIM_ZERO] * 1e3,
        "offset_code127_mv": level[CODES - 1] * 1e3,
        "trim_range_below_mv": (level[0] - level[TRIM_ZERO]) * 1e3,
        "trim_range_above_mv": (level[CODES - 1] - level[TRIM_ZERO]) * 1e3,
        "trim_step_mean_mv": (level[CODES - 1] - level[0]) / (CODES - 1) * 1e3,
        "trim_step_max_mv": float(steps[largest]) * 1e3,
        "trim_step_max_code": int(codes[adjacent[largest]]),
        "trim_step_min_mv": float(steps.min()) * 1e3,
        "trim_monotonic": int(bool(np.all(np.diff(offsets) > 0))),
    }


# ---------------------------------------------------------------- waveform measurements

def crossings(times, values, level):
    """Times and directions (+1 rising, -1 falling) at which a waveform passes a level, by linear interpolation."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 2 or times.size != values.size or not np.all(np.isfinite(values)):
        raise BenchError("crossings: the waveform is empty or garbled")
    above = values >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), np.where(above[index + 1], 1, -1)


def clock_to_q(times, clock, q, qb, vdd, wanted, tests):
    """Delay from each rising clock edge whose index is in `tests` to the first crossing of vdd/2 by q and by qb.

    `wanted` holds the decision due at every edge and must change at each edge tested, so q and qb both switch.
    An output that crosses the wrong way first, or not before the next edge, fails. Returns the longest delay of
    either output at any of those edges."""
    edges, directions = crossings(times, clock, vdd / 2)
    edges = edges[directions > 0]
    wanted = np.asarray(wanted, int)
    if edges.size < wanted.size:
        raise BenchError(f"clock-to-q: {edges.size} clock edges for {wanted.size} decisions")
    tests = np.asarray(tests, int)
    if tests.size == 0 or tests.min() < 1 or tests.max() >= wanted.size or np.any(wanted[tests] == wanted[tests - 1]):
        raise BenchError("clock-to-q: the decision must change at every edge tested")
    delays = {}
    for name, wave, sign in (("q", q, 1), ("qb", qb, -1)):
        when, way = crossings(times, wave, vdd / 2)
        found = []
        for index in tests:
            edge = edges[index]
            later = np.flatnonzero(when > edge)
            if later.size == 0 or (index + 1 < edges.size and when[later[0]] > edges[index + 1]):
                raise BenchError(f"clock-to-q: {name} did not switch after the edge at {edge * 1e12:.1f} ps")
            if way[later[0]] != sign * (1 if wanted[index] else -1):
                raise BenchError(f"clock-to-q: {name} went the wrong way after the edge at {edge * 1e12:.1f} ps")
            found.append(when[later[0]] - edge)
        delays[name] = max(found)
    return float(max(delays.values()))


def aperture_window(shifts, balances, early, late, step):
    """Shifts at which an input step has moved the balance point by 10, 50 and 90 % of its way, from the balance
    at each shift.

    `early` and `late` are the balances with the step wholly before and wholly after the decision, one pair for
    all shifts or one a shift (from each shift's own deck). They must lie `step` apart, within a quarter, with the
    late one higher, and the shifts must reach from below 10 % to above 90 %. Each crossing is the first,
    interpolated linearly."""
    shifts, balances = np.asarray(shifts, float), np.asarray(balances, float)
    if shifts.size < 3 or shifts.size != balances.size or not np.all(np.isfinite(balances)):
        raise BenchError("aperture: shifts and balances do not pair up")
    if np.any(np.diff(shifts) <= 0):
        raise BenchError("aperture: the shifts must rise")
    early, late = np.broadcast_to(early, shifts.shape), np.broadcast_to(late, shifts.shape)
    apart = (late - early) / step
    if not np.all(np.abs(apart - 1) < 0.25):
        worst = int(np.argmax(np.abs(apart - 1))) if np.all(np.isfinite(apart)) else 0
        raise BenchError(f"aperture: the outer balances lie {(late[worst] - early[worst]) * 1e3:.2f} mV apart, not "
                         f"the step's {step * 1e3:.2f} mV, so the outer shifts do not hold the step off the decision")
    share = (balances - early) / (late - early)
    if not (share[0] < 0.1 and share[-1] > 0.9):
        raise BenchError(f"aperture: the shifts reach only {share[0]:.2f} to {share[-1]:.2f} of the step, "
                         "so the window lies outside them")

    def first_crossing(level):
        index = int(np.flatnonzero(share >= level)[0])
        fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
        return float(shifts[index - 1] + fraction * (shifts[index] - shifts[index - 1]))

    return first_crossing(0.1), first_crossing(0.5), first_crossing(0.9)


def kickback(times, difference, edges, start, instants):
    """Peak of the differential disturbance from `start` on, its worst at the first of `instants` after every edge
    from `start` on, and its worst at any of them, all against the first point of the run, which holds the
    operating point. Each is the signed value of largest magnitude."""
    times, difference = np.asarray(times, float), np.asarray(difference, float)
    if times.size < 2 or times.size != difference.size or not np.all(np.isfinite(difference)):
        raise BenchError("kickback: the waveform is empty or garbled")
    disturbance = difference - difference[0]
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges + max(instants) <= times[-1])]
    if edges.size == 0:
        raise BenchError("kickback: no clock edge with its instants inside the run")
    residuals = [largest(np.interp(edges + delay, times, disturbance)) for delay in instants]
    return largest(disturbance[times >= start]), residuals[0], largest(residuals)


def largest(values):
    """The signed value of largest magnitude, the first of equals."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def supply_power(times, current, vdd, start, stop):
    """Mean power drawn from a supply source between two instants. ngspice gives a source's current into its
    positive node, so a source that delivers power reads negative."""
    times, current = np.asarray(times, float), np.asarray(current, float)
    if times.size < 2 or times.size != current.size or not np.all(np.isfinite(current)):
        raise BenchError("power: the current waveform is empty or garbled")
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError("power: the window lies outside the run")
    keep = (times >= start) & (times <= stop)
    power = -np.trapezoid(current[keep], times[keep]) / (times[keep][-1] - times[keep][0]) * vdd
    if not power > 0:
        raise BenchError(f"power: the supply delivers {power * 1e6:.2f} uW, not a positive power")
    return float(power)


# ---------------------------------------------------------------- decks

def lane_loads(q, qb):
    """q's route to the demux and the gates of its input stage, and qb's local net, as in the lane."""
    return [f"Croute_{q} {q} 0 {{0.2f*10*wire*cfac}}",
            f"Ndemux_p_{q} vload {q} vload vload pmos_lvt l=21n nfin=2",
            f"Ndemux_n_{q} 0 {q} 0 0 nmos_lvt l=21n nfin=1",
            f"Clocal_{qb} {qb} 0 {{0.15f*wire*cfac}}"]


def clock_source(corner):
    return (f"Vclk clk 0 PULSE(0 {corner.vdd} {PERIOD / 2:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
            f"{PERIOD / 2 - CLOCK_EDGE:.4g} {PERIOD:.4g})")


def trim_pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(6, -1, -1))


def side_trips(waves, starts, vdd, tests, sides):
    """Trip point of one search a slicer from the waveforms of a search deck, `sides` mapping each slicer to the
    decision before its tests (0 or 1). The other test of each group is held and must give that decision too,
    so every test follows two cycles of it, as in timing_pattern."""
    cycles = 4 * tests
    edges = np.arange(cycles) * PERIOD + PERIOD / 2 + CLOCK_EDGE / 2
    if waves["time"].size < 2 or waves["time"][-1] < edges[-1] + PERIOD - 20e-12:
        raise BenchError(f"the search waveforms end before the last of their {tests} tests")
    trips = {}
    for slicer, after in sides.items():
        held = np.interp(edges + PERIOD - 20e-12, waves["time"], waves[f"q{slicer}"] - waves[f"qb{slicer}"])
        if np.any(np.abs(held) < 0.5 * vdd):
            raise BenchError(f"slicer {slicer}: a decision did not resolve within its cycle")
        if np.any(held[0::4] > 0) or np.any(held[2::4] < 0):
            raise BenchError(f"slicer {slicer}: a forcing cycle did not give the decision wanted")
        other = 3 if after == 0 else 1
        if np.any((held[other::4] > 0) != (after == 1)):
            raise BenchError(f"slicer {slicer}: a held test did not give a {after}")
        offset = 1 if after == 0 else 3
        inputs = starts[slicer] + np.interp(edges[offset::4], waves["time"], waves[f"search{slicer}_{after}"])
        trips[slicer] = tables.trip_point(inputs, held[offset::4] > 0, f"slicer {slicer} after a {after}")
    return trips


def search(corner, name, common, codes, starts, steps=None, terms=None, sources=(), sides=None):
    """Trip points of six slicers, each at its own code, from one transient of the trim table's search: groups of
    a cycle forcing a 0, the test after it, a cycle forcing a 1 and the test after that. `terms` adds one SPICE
    expression a slicer to its input, which the search does not count in the trip point; v(force) is 1 in the
    forcing cycles. Returns the trip points (mean of both) and those after a 0 and after a 1, in volts. With
    `sides` only the search of the side each slicer maps to is read (side_trips)."""
    codes = [int(code) for code in codes]
    starts = np.asarray(starts, float)
    terms = ["0"] * SLICERS if terms is None else list(terms)
    if len(codes) != SLICERS or starts.shape != (SLICERS,) or len(terms) != SLICERS:
        raise BenchError(f"a search deck takes {SLICERS} codes, starts and terms")
    if any(not 0 <= code < CODES for code in codes) or not np.all(np.isfinite(starts)):
        raise BenchError(f"a search deck needs codes in 0 to {CODES - 1} and finite starts")
    schedule = tables.slicer_schedule() if steps is None else [
        (step, max(tables.TRIM_FORCE, tables.SLICER_FORCE_RATIO * step)) for step in steps]
    cycles = 4 * len(schedule)
    stop = (cycles + 0.5) * PERIOD + STOP_SKEW

    # step and forcing level change between tests, away from both gates
    gains, forces = [(0.0, schedule[0][0])], [(0.0, schedule[0][1])]
    for test, (step, force) in enumerate(schedule[1:], start=1):
        group = 4 * test * PERIOD
        gains += [(group + 0.4 * PERIOD, gains[-1][1]), (group + 0.4 * PERIOD + 5e-12, step)]
        forces += [(group - 0.6 * PERIOD, forces[-1][1]), (group - 0.6 * PERIOD + 5e-12, force)]
    delay, width = tables.TRIM_GATE
    lines = [
        f"Vvdd avdd 0 {corner.vdd}", f"Vload vload 0 {corner.vdd}", f"Vcommon common 0 {common:.6g}",
        clock_source(corner),
        "Vgain gain 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in gains) + ")",
        "Vlevel level 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in forces) + ")",
        f"Vforce force 0 PULSE(0 1 {0.05 * PERIOD:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{PERIOD - 2 * CLOCK_EDGE:.4g} {2 * PERIOD:.4g})",
        f"Vafter after 0 PULSE(0 1 {2.05 * PERIOD:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{2 * PERIOD - CLOCK_EDGE:.4g} {4 * PERIOD:.4g})",
        *[f"Vgate{after} gate{after} 0 PULSE(0 1 {(1.5 + 2 * after) * PERIOD + CLOCK_EDGE / 2 + delay:.4g} 5p 5p "
          f"{width - 5e-12:.4g} {4 * PERIOD:.4g})" for after in (0, 1)],
        *sources]
    for slicer, code in enumerate(codes):
        output = f"(v(q{slicer}) - v(qb{slicer})) / {corner.vdd} * {1e-12 / width:g}"
        lines += [
            f"Xslicer{slicer} in{slicer}p in{slicer}n common common clk q{slicer} qb{slicer} "
            f"{trim_pins(f'trim{slicer}_')} avdd 0 slicer",
            *tables.bit_sources(f"trim{slicer}_", 7, code, corner.vdd),
            *lane_loads(f"q{slicer}", f"qb{slicer}"),
            *[f"Bsearch{slicer}_{after} search{slicer}_{after} 0 I = v(gain) * v(gate{after}) * {output}"
              for after in (0, 1)],
            *[f"Csearch{slicer}_{after} search{slicer}_{after} 0 1p" for after in (0, 1)],
            *[f"Rsearch{slicer}_{after} search{slicer}_{after} 0 1G" for after in (0, 1)],
            f"Bin{slicer} in{slicer} 0 V = {starts[slicer]:.6g} + (1 - v(after)) * (v(search{slicer}_0) - v(level) *"
            f" v(force)) + v(after) * (v(search{slicer}_1) + v(level) * v(force)) + {terms[slicer]}",
            f"Einp{slicer} in{slicer}p common in{slicer} 0 0.5", f"Einn{slicer} in{slicer}n common in{slicer} 0 -0.5"]
    names = [f"{kind}{slicer}{suffix}" for slicer in range(SLICERS)
             for kind, suffix in [("search", "_0"), ("search", "_1"), ("q", ""), ("qb", "")]]
    lines += [".control", f"tran 1p {stop:.6g} 0 2p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in names), "echo ANALYSIS_END DONE", ".endc"]
    run_ngspice(corner, name, "\n".join(lines))
    waves = read_wrdata(corner.folder / f"{name}.txt", names, stop=stop)
    if sides is not None:
        return side_trips(waves, starts, corner.vdd, len(schedule), sides)
    return tuple(trips + starts for trips in tables.slicer_trips(waves, 0.0, corner.vdd, len(schedule)))


def timing_pattern(after_zero, after_one, start, overdrive, side):
    """Input and decision of every cycle at code 64, and the cycles whose clock-to-q counts.

    Side 0 repeats a cycle forcing a 0, a test `overdrive` above the trip after a 0, a cycle forcing a 1 at
    `start` and a cycle held at a 0, HOLD below `start`; side 1 tests `overdrive` below the trip after a 1 in the
    mirrored pattern. Each test then has the history of its trip's search (held_trips), and q switches at it.
    Without a side q toggles every cycle after the first, which forces the 0 that the pattern starts from."""
    force = tables.TRIM_FORCE
    groups = {0: [after_zero - force, after_zero + overdrive, start + force, start - HOLD],
              1: [start - force, start + HOLD, after_one + force, after_one - overdrive]}
    if side is None:
        inputs = [after_one - force] + [after_zero + overdrive if cycle % 2 else after_one - overdrive
                                        for cycle in range(1, TIMING_CYCLES)]
        wanted = np.arange(TIMING_CYCLES) % 2
        return inputs, wanted, list(range(TIMING_WARMUP, TIMING_CYCLES))
    inputs = [groups[side][cycle % 4] for cycle in range(TIMING_CYCLES)]
    wanted = np.array([0, 1, 1, 0] * (TIMING_CYCLES // 4))
    tested = 1 if side == 0 else 3
    return inputs, wanted, [cycle for cycle in range(TIMING_WARMUP, TIMING_CYCLES) if cycle % 4 == tested]


def held_trips(corner, common, start):
    """Trip points at code 64 with the history of the forced clock-to-q patterns (timing_pattern): after a 0 with
    the test after a 1 held at start - HOLD and its forcing cycle at start + the forcing level, and after a 1
    with the test after a 0 held at start + HOLD and its forcing cycle at start - the forcing level."""
    terms = [f"v(after) * (-v(search0_1) - {HOLD:g} * (1 - v(force)))",
             f"(1 - v(after)) * (-v(search1_0) + {HOLD:g} * (1 - v(force)))"]
    found = search(corner, "held", common, [TRIM_ZERO] * SLICERS, [start] * SLICERS, terms=terms + ["0"] * 4,
                   sides={0: 0, 1: 1})
    return found[0], found[1]


def timing(corner, common, start, after_zero, after_one):
    """Clock-to-q at each overdrive, q rising and falling, and the supply power with q toggling every cycle and
    10 mV in, all at code 64 with one slicer a pattern, each on its own supply. Returns the worst clock-to-q an
    overdrive (seconds) and the power (watts)."""
    patterns = [(label, *timing_pattern(after_zero, after_one, start, overdrive, side))
                for label, overdrive in OVERDRIVES.items() for side in (0, 1)]
    patterns.append(("power", *timing_pattern(after_zero, after_one, start, OVERDRIVES["10mv"], None)))
    stop = (TIMING_CYCLES + 0.5) * PERIOD + STOP_SKEW
    lines = [f"Vload vload 0 {corner.vdd}", f"Vcommon common 0 {common:.6g}", clock_source(corner),
             *tables.bit_sources("trim", 7, TRIM_ZERO, corner.vdd)]
    for slicer, (_, inputs, _, _) in enumerate(patterns):
        points = [(0.0, inputs[0])]
        for cycle in range(1, TIMING_CYCLES):
            begin = cycle * PERIOD + 0.05 * PERIOD
            points += [(begin, inputs[cycle - 1]), (begin + CLOCK_EDGE, inputs[cycle])]
        lines += [
            f"Vvdd{slicer} avdd{slicer} 0 {corner.vdd}",
            f"Vin{slicer} in{slicer} 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:.7g}" for when, value in points) + ")",
            f"Einp{slicer} in{slicer}p common in{slicer} 0 0.5", f"Einn{slicer} in{slicer}n common in{slicer} 0 -0.5",
            f"Xslicer{slicer} in{slicer}p in{slicer}n common common clk q{slicer} qb{slicer} {trim_pins('trim')} "
            f"avdd{slicer} 0 slicer",
            *lane_loads(f"q{slicer}", f"qb{slicer}")]
    names = ["clk"] + [f"{output}{slicer}" for slicer in range(len(patterns)) for output in ("q", "qb")]
    supply = f"i(vvdd{len(patterns) - 1})"
    lines += [".control", f"tran 1p {stop:.6g} 0 2p", "set wr_singlescale", "set wr_vecnames",
              "wrdata timing.txt " + " ".join(f"v({name})" for name in names) + f" {supply}",
              "echo ANALYSIS_END DONE", ".endc"]
    run_ngspice(corner, "timing", "\n".join(lines))
    waves = read_wrdata(corner.folder / "timing.txt", names + [supply], stop=stop)
    delays = {}
    for slicer, (label, _, wanted, tests) in enumerate(patterns):
        delay = clock_to_q(waves["time"], waves["clk"], waves[f"q{slicer}"], waves[f"qb{slicer}"], corner.vdd, wanted,
                           tests)
        delays[label] = max(delays.get(label, 0.0), delay)
    power = supply_power(waves["time"], waves[supply], corner.vdd, TIMING_WARMUP * PERIOD, TIMING_CYCLES * PERIOD)
    del delays["power"]
    return delays, power


def kickback_run(corner):
    """Differential disturbance of the CTLE's outputs by one slicer, the lane's even edge slicer, with its
    decision alternating every cycle. The pad follows vref, the CTLE, references and bias run as in the lane and
    the five other slicers hang on the outputs with their clocks low. Returns the peak disturbance, the worst at
    the next slicer's instant and the worst at any of LANE_INSTANTS, and the peak on either output alone
    (volts)."""
    stop = (KICKBACK_CYCLES + 0.5) * PERIOD + STOP_SKEW
    half = KICKBACK_THRESHOLD / 2
    lines = [*tables.front_end(corner, "Epad pad 0 vref 0 1", loads=False),
             *tables.bit_sources("vref_code", 6, VREF_CODE_DEFAULT, corner.vdd),
             *tables.bit_sources("scale", 4, SCALE_CODE_DEFAULT, corner.vdd),
             *tables.bit_sources("trim", 7, TRIM_ZERO, corner.vdd),
             f"Vload vload 0 {corner.vdd}", "Vclock clock_low 0 0", clock_source(corner),
             f"Vflip flip 0 PULSE(-1 1 {0.05 * PERIOD:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
             f"{PERIOD - CLOCK_EDGE:.4g} {2 * PERIOD:.4g})",
             f"Brefp refp 0 V = v(vthp) + {half:g} * v(flip)", f"Brefn refn 0 V = v(vthp) - {half:g} * v(flip)"]
    for slicer, pins in enumerate(tables.LANE_REFERENCES):
        clock, references = ("clk", "refp refn") if slicer == KICKBACK_SLICER else ("clock_low", " ".join(pins))
        lines += [f"Xslicer{slicer} outp outn {references} {clock} d{slicer} db{slicer} {trim_pins('trim')} avdd 0 "
                  "slicer", *lane_loads(f"d{slicer}", f"db{slicer}")]
    names = ["clk", "outp", "outn", f"d{KICKBACK_SLICER}", f"db{KICKBACK_SLICER}"]
    lines += [".control", f"tran 1p {stop:.6g} 0 1p", "set wr_singlescale", "set wr_vecnames",
              "wrdata kickback.txt " + " ".join(f"v({name})" for name in names), "echo ANALYSIS_END DONE", ".endc"]
    run_ngspice(corner, "kickback", "\n".join(lines))
    waves = read_wrdata(corner.folder / "kickback.txt", names, stop=stop)

    # the flip is high at the first edge, so the threshold lies above the input and the first decision is a 0
    wanted = np.arange(KICKBACK_CYCLES) % 2
    clock_to_q(waves["time"], waves["clk"], waves[f"d{KICKBACK_SLICER}"], waves[f"db{KICKBACK_SLICER}"], corner.vdd,
               wanted, range(KICKBACK_WARMUP, KICKBACK_CYCLES))
    edges, directions = crossings(waves["time"], waves["clk"], corner.vdd / 2)
    edges, start = edges[directions > 0], KICKBACK_WARMUP * PERIOD
    sides = [kickback(waves["time"], waves[side], edges, start, LANE_INSTANTS)[0] for side in ("outp", "outn")]
    return (*kickback(waves["time"], waves["outp"] - waves["outn"], edges, start, LANE_INSTANTS), largest(sides))


def aperture(corner, common, trip):
    """The sampling window of a slicer at code 64: its input steps by twice APERTURE_STEP at each shift from the
    clock edge, and the search finds the level at which it balances. Every deck reads both outer shifts beside
    four of the others, so each balance is set against its own deck's. Returns the 10, 50 and 90 % shifts."""
    inner = SLICERS - 2
    if APERTURE_SHIFTS.size % inner:
        raise BenchError(f"the aperture takes whole decks of {inner} shifts, not {APERTURE_SHIFTS.size}")
    rows, balances, early, late = [], [], [], []
    for deck, first in enumerate(range(0, APERTURE_SHIFTS.size, inner)):
        group = np.concatenate([APERTURE_OUTER, APERTURE_SHIFTS[first:first + inner]])
        sources, terms = [], []
        for slicer, shift in enumerate(group):
            # The step rises at its shift from each test's edge and falls as the next forcing cycle begins.
            rise = 1.5 * PERIOD + CLOCK_EDGE / 2 + shift - 0.5e-12
            width = 2.05 * PERIOD - rise - 1e-12
            sources.append(f"Vstep{slicer} step{slicer} 0 PULSE(0 1 {rise:.6g} 1p 1p {width:.6g} {2 * PERIOD:.6g})")
            terms.append(f"{APERTURE_STEP:g} * (2 * v(step{slicer}) - 1) * (1 - v(force))")
        found, _, _ = search(corner, f"aperture{deck}", common, [TRIM_ZERO] * SLICERS, [trip] * SLICERS,
                             steps=APERTURE_STEPS, terms=terms, sources=sources)
        balances += list(found[2:])
        early += [found[0]] * inner
        late += [found[1]] * inner
        rows += [f"{deck:4d} {shift * 1e12:8.2f} {balance * 1e3:9.4f} {(balance - found[0]) / (found[1] - found[0]):7.4f}"
                 for shift, balance in zip(group, found)]
    (corner.folder / "aperture_window.txt").write_text("deck shift_ps balance_mv share\n" + "\n".join(rows) + "\n")
    return aperture_window(APERTURE_SHIFTS, balances, early, late, 2 * APERTURE_STEP)


# ---------------------------------------------------------------- the bench

def measure(corner):
    """Every figure of the slicer at one corner, by name, units in the suffix."""
    common = tables.trim_common_mode(corner)
    figures = {"common_mode_mv": common * 1e3}

    trips = {}
    for deck, group in enumerate(code_decks(carry_codes())):
        # a deck's spare slicers measure code 64 again, and their trips are dropped
        padded = group + [TRIM_ZERO] * (SLICERS - len(group))
        starts = [tables.TRIM_SLOPE * (code - TRIM_ZERO) for code in padded]
        found = search(corner, f"trim{deck}", common, padded, starts)
        for index, code in enumerate(group):
            trips[code] = [values[index] for values in found]
    codes = sorted(trips)
    rows = [f"{code:4d} {mean * 1e3:9.3f} {zero * 1e3:9.3f} {one * 1e3:9.3f}" for code in codes
            for mean, zero, one in [trips[code]]]
    (corner.folder / "trim_offsets.txt").write_text("code offset_mv after_0_mv after_1_mv\n" + "\n".join(rows) + "\n")
    figures.update(trim_figures(codes, [trips[code][0] for code in codes]))
    middle, after_zero, after_one = trips[TRIM_ZERO]
    figures["decision_memory_mv"] = (after_one - after_zero) * 1e3

    held_zero, held_one = held_trips(corner, common, middle)
    delays, power = timing(corner, common, middle, held_zero, held_one)
    for label, delay in delays.items():
        figures[f"clock_to_q_{label}_ps"] = delay * 1e12
    figures["power_uw"] = power * 1e6

    early, centre, late = aperture(corner, common, middle)
    figures["aperture_ps"] = (late - early) * 1e12
    figures["aperture_centre_ps"] = centre * 1e12

    for name, value in zip(["peak", "next", "instants", "input"], kickback_run(corner)):
        figures[f"kickback_{name}_mv"] = abs(value) * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path, help="run folder for every deck, log and the figures")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--wire", required=True, type=float, choices=[1.0, 2.0], help="wire-load factor")
    options = parser.parse_args(arguments)
    options.folder.mkdir(parents=True, exist_ok=True)
    (options.folder / "figures.txt").unlink(missing_ok=True)
    try:
        figures = measure(hand_corner.corner_at(options.corner, options.folder.resolve(), options.wire))
    except BenchError as error:
        print(f"slicer bench at {options.corner}, wire {options.wire:g}: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = cpu_seconds()
    hand_corner.write_figures(options.folder, figures, digits=4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
