#!/usr/bin/env python3
"""Slicer-and-demux block bench: the lane's six transistor slicers into the demux, every flop timed."""

import argparse
import random
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.flop_timing import (checked_wave, crossings, demux_flops, flop_slack, rising, worst_slack,  # noqa: E402
                             write_slack_table)
from lib.common import BenchError, cpu_seconds  # noqa: E402
from lib.corners import CORNERS  # noqa: E402
from lib.simulation import read_wrdata, run_ngspice  # noqa: E402

LANE_SEED = 1
SEED = 20261
WORDS = 20

PERIOD = 250e-12
CLOCK_EDGE = 20e-12
CLOCK_DELAY = 90e-12
CLOCK_OHMS = 50
INPUT_EDGE = 20e-12
RELEASE = 900e-12
STOP_SKEW = 7.3e-12

COMMON = 0.45
THRESHOLD = 20e-3
PAM_STEP = 80e-3
PAM_SPREAD = 15e-3
DATA_TRIP = 40e-3
FORCE = tables.TRIM_FORCE
TINY = 0.1e-3
TINY_SHARE = 0.5

SEARCH_STEPS = tables.SLICER_STEPS
SEARCH_FORCE_RATIO = tables.SLICER_FORCE_RATIO
# Delay after a test's clock edge and width of the window in which its decision moves the search. A decision at
# 0.1 mV can take most of a cycle, so the window lies late in the cycle. By then the input has moved on to the
# next forcing level, which belongs to the other search, so the move never disturbs an input being sampled.
SEARCH_GATE = (170e-12, 30e-12)

LATENCIES = range(5)
SETTLE_CYCLES = 2

CLOCK_PHASES = {"ckd": 0.0, "cke": PERIOD / 4, "ckdb": PERIOD / 2, "ckeb": 3 * PERIOD / 4}
# name, demux pin, clock phase, the slicer's clock net in the lane, refp, refn, nominal trip
SLICERS = [
    ("even_up", "d0", "ckd", "ckd_s0", "vthp", "vthn", DATA_TRIP),
    ("even_lo", "d1", "ckd", "ckd_s1", "vthn", "vthp", -DATA_TRIP),
    ("odd_up", "d2", "ckdb", "ckdb_s0", "vthp", "vthn", DATA_TRIP),
    ("odd_lo", "d3", "ckdb", "ckdb_s1", "vthn", "vthp", -DATA_TRIP),
    ("even_edge", "d4", "cke", "cke_s", "vthp", "vthp", 0.0),
    ("odd_edge", "d5", "ckeb", "ckeb_s", "vthp", "vthp", 0.0),
]
EDGE_SLICERS = (4, 5)
DEMUX_CLOCKS = {"ckd": "ckd_m", "ckdb": "ckdb_m", "cke": "cke_m", "ckeb": "ckeb_m"}
# q bit: the slicer that feeds it and its place among that slicer's two decisions of a ck2 cycle
BITS = [(0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (1, 1), (2, 1), (3, 1), (4, 0), (5, 0), (4, 1), (5, 1)]
DEMUX_PORTS = ["d5", "d4", "d3", "d2", "d1", "d0", "ckd", "ckdb", "cke", "ckeb", "rstn",
               *[f"q{bit}" for bit in range(11, -1, -1)], "ck2", "vdd", "vss"]


# ---------------------------------------------------------------- measuring

def decisions(times, q, clock_edges, level, what="slicer"):
    """Each decision of a slicer, read from q as the slicer samples again, and whether q had a logic level then.
    The last edge has no later one and gives no decision."""
    times, q = checked_wave(times, q, what)
    edges = np.asarray(clock_edges, float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise BenchError(f"{what}: fewer than two clock edges")
    held = np.interp(edges[1:], times, q)
    resolved = np.abs(held - level) > 0.6 * level
    return held > level, resolved


def compare_outputs(word_times, words, reference, slicer_edges, slicer_decisions, latency, bits=BITS):
    """Bits compared and bits that disagree with the slicers' decisions, the q word read at each rising ck2 taken
    against the ck2 cycle `latency` cycles before.

    The first data symbol of a word is sampled by the reference clock (ckd) edge 2 * latency edges before the last
    one at or before its ck2 edge. Each q bit carries decision 0 or 1 of its slicer's edges from that one on. A
    word whose decisions fall outside the run is not compared."""
    word_times = np.asarray(word_times, float)
    words = np.asarray(words, bool)
    reference = np.asarray(reference, float)
    if words.ndim != 2 or words.shape != (word_times.size, len(bits)):
        raise BenchError(f"the q words do not pair up with their {word_times.size} ck2 edges and {len(bits)} bits")
    if len(slicer_edges) != len(slicer_decisions) or reference.size == 0:
        raise BenchError("the slicers' edges and decisions do not pair up")
    if isinstance(latency, bool) or not isinstance(latency, (int, np.integer)) or latency < 0:
        raise BenchError(f"latency {latency!r} is not a whole number of ck2 cycles")
    compared = disagree = 0
    for when, word in zip(word_times, words):
        last = int(np.searchsorted(reference, when, side="right")) - 1 - 2 * latency
        if last < 0:
            continue
        start = reference[last] - PERIOD / 8
        wanted = []
        for slicer, slot in bits:
            index = int(np.searchsorted(slicer_edges[slicer], start)) + slot
            if index >= len(slicer_decisions[slicer]):
                break
            wanted.append(slicer_decisions[slicer][index])
        if len(wanted) < len(bits):
            continue
        compared += len(bits)
        disagree += int(np.sum(np.asarray(wanted, bool) != word))
    return compared, disagree


def find_latency(word_times, words, reference, slicer_edges, slicer_decisions, latencies=LATENCIES):
    """The latency with the fewest disagreeing bits (the shortest of equals), its bits compared and disagreeing."""
    found = []
    for latency in latencies:
        compared, disagree = compare_outputs(word_times, words, reference, slicer_edges, slicer_decisions, latency)
        if compared:
            found.append((disagree / compared, latency, compared, disagree))
    if not found:
        raise BenchError("no q word could be compared at any latency")
    _, latency, compared, disagree = min(found)
    return latency, compared, disagree


def valid_window(transitions, edges):
    """Shortest time q held still before and after a rising ck2, over every bit and edge."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise BenchError("no rising ck2 to time q against")
    before, after = [], []
    for times in transitions:
        times = np.sort(np.asarray(times, float))
        if not np.all(np.isfinite(times)):
            raise BenchError("a q transition is not finite")
        for edge in edges:
            earlier, later = times[times <= edge], times[times > edge]
            if earlier.size:
                before.append(edge - earlier[-1])
            if later.size:
                after.append(later[0] - edge)
    if not before or not after:
        raise BenchError("q does not change around the rising ck2 edges, so its valid window is undefined")
    return min(before), min(after)


# ---------------------------------------------------------------- decks

def sample_times(slicer, count):
    first = CLOCK_DELAY + CLOCK_EDGE / 2 + CLOCK_PHASES[SLICERS[slicer][2]]
    return first + PERIOD * np.arange(count)


def held_pwl(name, slicer, values):
    """A PWL source that holds one value a cycle around each of the slicer's sampling instants."""
    times = sample_times(slicer, len(values))
    points = [(0.0, values[0])]
    for when, before, after in zip(times[1:], values, values[1:]):
        middle = when - PERIOD / 2
        points += [(middle - INPUT_EDGE / 2, before), (middle + INPUT_EDGE / 2, after)]
    return f"V{name} {name} 0 PWL(" + " ".join(f"{when * 1e12:.3f}p {value:.7g}" for when, value in points) + ")"


def circuit(vdd):
    """Clocks, slicers, demux and their loads as in the lane. Each slicer's differential input is node x<n>."""
    lines = [
        "* supplies",
        f"Vslicers vdd_slicers 0 {vdd}",
        f"Vdemux vdd_demux 0 {vdd}",
        f"Vtrim trim_one 0 {vdd}",
        f"Vrstn rstn 0 PWL(0 0 {RELEASE * 1e12:.1f}p 0 {RELEASE * 1e12 + 20:.1f}p {vdd})",
        f"Vcommon common 0 {COMMON}",
        f"Vthp vthp 0 {COMMON + THRESHOLD:.6g}",
        f"Vthn vthn 0 {COMMON - THRESHOLD:.6g}",
        "",
        "* clock buffer outputs",
    ]
    nets = [(SLICERS[slicer][3], SLICERS[slicer][2]) for slicer in range(len(SLICERS))]
    nets += [(net, phase) for phase, net in DEMUX_CLOCKS.items()]
    for net, phase in nets:
        delay = CLOCK_DELAY + CLOCK_PHASES[phase]
        high = PERIOD / 2 - CLOCK_EDGE
        lines += [f"V{net} {net}_source 0 PULSE(0 {vdd} {delay * 1e12:.2f}p {CLOCK_EDGE * 1e12:g}p "
                  f"{CLOCK_EDGE * 1e12:g}p {high * 1e12:g}p {PERIOD * 1e12:g}p)",
                  f"R{net} {net}_source {net} {CLOCK_OHMS}",
                  f"Croute_{net} {net} 0 {{0.2f*20*wire*cfac}}"]
    lines += ["", "* slicers at trim code 64"]
    for slicer, (name, pin, _, clock, refp, refn, _) in enumerate(SLICERS):
        lines += [f"Einp{slicer} inp{slicer} common x{slicer} 0 0.5",
                  f"Einn{slicer} inn{slicer} common x{slicer} 0 -0.5",
                  f"Xslicer{slicer} inp{slicer} inn{slicer} {refp} {refn} {clock} {pin} db{slicer} "
                  f"trim_one 0 0 0 0 0 0 vdd_slicers 0 slicer",
                  f"Croute_{pin} {pin} 0 {{0.2f*10*wire*cfac}}",
                  f"Clocal_db{slicer} db{slicer} 0 {{0.15f*wire*cfac}}"]
    ports = {"vdd": "vdd_demux", "vss": "0", **DEMUX_CLOCKS}
    lines += ["", "* demux", "Xdemux " + " ".join(ports.get(port, port) for port in DEMUX_PORTS) + " demux"]
    lines += [f"Croute_q{bit} q{bit} 0 {{0.2f*30*wire*cfac}}" for bit in range(12)]
    lines.append("Croute_ck2 ck2 0 {0.2f*30*wire*cfac}")
    return lines


def control(stop, data, vectors):
    return [".control", f"tran 1p {stop * 1e12:.1f}p 0 2p", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} " + " ".join(f"v({vector})" if not vector.startswith("i(") else vector
                                        for vector in vectors),
            "echo ANALYSIS_END DONE", ".endc"]


def search_schedule():
    """Step and forcing level of each group of four cycles: force a 0, test, force a 1, test."""
    return [(step, max(FORCE, SEARCH_FORCE_RATIO * step)) for step in SEARCH_STEPS]


def search_deck(corner, starts):
    """Each slicer's trip point after a 0 and after a 1, searched in the bench's own circuit.

    Cycle 0 forces a 0 while the circuit starts. Group g then takes cycles 1 + 4g to 4 + 4g, each test after a
    cycle that forces its decision, so the decision memory is part of the trip. Once the steps are fine the forcing
    level is the run's own, 20 mV beyond the trip."""
    schedule = search_schedule()
    cycles = 1 + 4 * len(schedule)
    delay, width = SEARCH_GATE
    lines = circuit(corner.vdd) + ["", "* trip searches, one for each decision before the test"]
    for slicer, start in enumerate(starts):
        after_zero, level = [1.0], [-schedule[0][1]]
        for _, force in schedule:
            after_zero += [1.0, 1.0, 0.0, 0.0]
            level += [-force, 0.0, force, 0.0]
        times = sample_times(slicer, cycles + 1)
        gates = {0: [], 1: []}
        for group in range(len(schedule)):
            for after, test in ((0, 2 + 4 * group), (1, 4 + 4 * group)):
                opened = times[test] + delay
                gates[after] += [(opened - 5e-12, 0.0), (opened, 1.0), (opened + width - 5e-12, 1.0),
                                 (opened + width, 0.0)]
        # the step moves at each group's first sample, when neither gate is open
        steps = [(0.0, schedule[0][0])]
        for group in range(1, len(schedule)):
            moved = times[1 + 4 * group]
            steps += [(moved - 5e-12, schedule[group - 1][0]), (moved, schedule[group][0])]
        lines += [held_pwl(f"after_zero{slicer}", slicer, after_zero), held_pwl(f"level{slicer}", slicer, level)]
        for after in (0, 1):
            points = " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in [(0.0, 0.0)] + gates[after])
            lines += [f"Vgate{slicer}_{after} gate{slicer}_{after} 0 PWL({points})",
                      f"Bsearch{slicer}_{after} search{slicer}_{after} 0 I = v(gain{slicer}) * v(gate{slicer}_{after})"
                      f" * (v({SLICERS[slicer][1]}) - v(db{slicer})) / {corner.vdd} * {1e-12 / width:g}",
                      f"Csearch{slicer}_{after} search{slicer}_{after} 0 1p",
                      f"Rsearch{slicer}_{after} search{slicer}_{after} 0 1G"]
        lines += [f"Vgain{slicer} gain{slicer} 0 PWL("
                  + " ".join(f"{when * 1e12:.3f}p {value:g}" for when, value in steps) + ")",
                  f"Bx{slicer} x{slicer} 0 V = {start:.7g} + v(after_zero{slicer}) * v(search{slicer}_0)"
                  f" + (1 - v(after_zero{slicer})) * v(search{slicer}_1) + v(level{slicer})"]
    stop = sample_times(0, cycles + 2)[-1] + STOP_SKEW
    vectors = [f"x{slicer}" for slicer in range(len(SLICERS))] + [entry[1] for entry in SLICERS]
    vectors += [entry[3] for entry in SLICERS]
    lines += control(stop, "trip_search.txt", vectors)
    run_ngspice(corner, "trip_search", "\n".join(lines))
    waves = read_wrdata(corner.folder / "trip_search.txt", vectors, stop=stop)
    return search_trips(waves, corner.vdd, len(schedule))


def search_trips(waves, vdd, groups):
    """Trip points after a 0 and after a 1 of every slicer, from the search's waveforms."""
    after_zero, after_one = [], []
    for slicer, (name, pin, _, clock, _, _, _) in enumerate(SLICERS):
        edges = rising(waves["time"], waves[clock], vdd / 2, clock)
        if edges.size < 2 + 4 * groups:
            raise BenchError(f"{clock} has {edges.size} edges in the trip search, fewer than its "
                             f"{2 + 4 * groups} cycles")
        held, resolved = decisions(waves["time"], waves[pin], edges[:2 + 4 * groups], vdd / 2, name)
        if not np.all(resolved[1:]):
            raise BenchError(f"{name}: a decision of the trip search did not resolve within its cycle")
        held = held[1:]
        if np.any(held[0::4]) or not np.all(held[2::4]):
            raise BenchError(f"{name}: a forcing cycle of the trip search did not give the decision wanted")
        inputs = np.interp(edges[1:1 + 4 * groups], waves["time"], waves[f"x{slicer}"])
        after_zero.append(tables.trip_point(inputs[1::4], held[1::4], f"{name} after a 0"))
        after_one.append(tables.trip_point(inputs[3::4], held[3::4], f"{name} after a 1"))
    return np.array(after_zero), np.array(after_one)


def stimulus(after_zero, after_one, cycles):
    """Each slicer's input a cycle and, for the edge slicers, which cycles carry a tiny input and its sign.

    The data slicers see PAM3 levels placed on their own trip points, 25 mV from them at least. An edge slicer's
    tiny input always follows a forcing cycle, so the trip point it is centred on is the one after that known
    decision."""
    generator = random.Random(SEED)
    trips = (np.asarray(after_zero) + np.asarray(after_one)) / 2
    values = [[] for _ in SLICERS]
    tiny = {slicer: [] for slicer in EDGE_SLICERS}
    for upper, lower in ((0, 1), (2, 3)):
        for _ in range(cycles):
            level = PAM_STEP * generator.choice((-1, 0, 1)) + generator.uniform(-PAM_SPREAD, PAM_SPREAD)
            values[upper].append(trips[upper] + level - DATA_TRIP)
            values[lower].append(trips[lower] + level + DATA_TRIP)
    for slicer in EDGE_SLICERS:
        last = None
        for cycle in range(cycles):
            if last is not None and generator.random() < TINY_SHARE:
                sign = generator.choice((-1, 1))
                values[slicer].append((after_one if last else after_zero)[slicer] + sign * TINY)
                tiny[slicer].append((cycle, sign > 0))
                last = None
            else:
                last = generator.random() < 0.5
                values[slicer].append(after_one[slicer] + FORCE if last else after_zero[slicer] - FORCE)
    return values, tiny


def node(net):
    """A demux net as the bench names it: ports by the nets they meet, the rest inside Xdemux."""
    ports = {"vdd": "vdd_demux", "vss": "0", **DEMUX_CLOCKS}
    if net in DEMUX_PORTS:
        return ports.get(net, net)
    return f"xdemux.{net}"


def run_deck(corner, after_zero, after_one, words=WORDS):
    stop = RELEASE + 2 * PERIOD * (words + 4) + STOP_SKEW
    cycles = int(stop / PERIOD) + 2
    values, tiny = stimulus(after_zero, after_one, cycles)
    flops = demux_flops()
    lines = circuit(corner.vdd) + ["", "* slicer inputs"]
    for slicer in range(len(SLICERS)):
        lines.append(held_pwl(f"x{slicer}", slicer, values[slicer]))
    nets = [entry[1] for entry in SLICERS] + [entry[3] for entry in SLICERS] + list(DEMUX_CLOCKS.values())
    nets += ["ck2"] + [f"q{bit}" for bit in range(12)]
    nets += [node(net) for _, data, clock in flops for net in (data, clock)]
    nets = list(dict.fromkeys(nets))
    vectors = nets + ["i(vdemux)"]
    lines += control(stop, "demux_run.txt", vectors)
    run_ngspice(corner, "demux_run", "\n".join(lines))
    waves = read_wrdata(corner.folder / "demux_run.txt", nets + ["supply"], stop=stop)
    return waves, flops, tiny, stop


def measure(corner, waves, flops, tiny, stop):
    level = corner.vdd / 2
    time = waves["time"]
    ck2 = rising(time, waves["ck2"], level, "ck2")
    ck2 = ck2[ck2 > RELEASE]
    if ck2.size < SETTLE_CYCLES + 4:
        raise BenchError(f"ck2 rose {ck2.size} times after rstn, too few to time the demux")
    start, end = ck2[SETTLE_CYCLES], stop - PERIOD
    figures = {}

    # flops
    slacks, counts = {}, {}
    for name, data, clock in flops:
        edges = rising(time, waves[node(clock)], level, clock)
        edges = edges[(edges >= start) & (edges <= end)]
        moves, _ = crossings(time, waves[node(data)], level, data)
        counts[name] = int(np.sum((moves >= start) & (moves <= end)))
        slacks[name] = flop_slack(moves, edges, what=name)
    (setup, setup_flop), (hold, hold_flop) = worst_slack(slacks)
    figures["setup_slack_ps"] = setup * 1e12
    figures["setup_slack_flop"] = setup_flop
    figures["hold_slack_ps"] = hold * 1e12
    figures["hold_slack_flop"] = hold_flop

    # outputs around the rising ck2
    read = ck2[(ck2 >= start) & (ck2 <= end)]
    transitions = [crossings(time, waves[f"q{bit}"], level, f"q{bit}")[0] for bit in range(12)]
    before, after = valid_window(transitions, read)
    figures["q_valid_before_ck2_ps"] = before * 1e12
    figures["q_valid_after_ck2_ps"] = after * 1e12

    # outputs against the slicers' own decisions
    slicer_edges, slicer_decisions, unresolved, clock_to_q = [], [], 0, {"data": 0.0, "edge": 0.0}
    for slicer, (name, pin, _, clock, _, _, _) in enumerate(SLICERS):
        edges = rising(time, waves[clock], level, clock)
        held, resolved = decisions(time, waves[pin], edges, level, name)
        slicer_edges.append(edges[:-1])
        slicer_decisions.append(held)
        late = (edges[:-1] >= start) & (edges[:-1] <= end)
        unresolved += int(np.sum(~resolved[late]))
        moves, _ = crossings(time, waves[pin], level, pin)
        kind = "edge" if slicer in EDGE_SLICERS else "data"
        for move in moves[(moves >= start) & (moves <= end)]:
            earlier = edges[edges < move]
            if earlier.size:
                clock_to_q[kind] = max(clock_to_q[kind], move - earlier[-1])
    words = np.array([[np.interp(when, time, waves[f"q{bit}"]) > level for bit in range(12)] for when in read])
    latency, compared, disagree = find_latency(read, words, slicer_edges[0], slicer_edges, slicer_decisions)
    figures["latency_ck2_cycles"] = latency
    figures["bits_compared"] = compared
    figures["bits_disagreeing"] = disagree
    figures["slicer_decisions_unresolved"] = unresolved
    figures["slicer_clock_to_q_data_max_ps"] = clock_to_q["data"] * 1e12
    figures["slicer_clock_to_q_edge_max_ps"] = clock_to_q["edge"] * 1e12

    # tiny edge inputs
    total = ones = agree = 0
    for slicer in EDGE_SLICERS:
        for cycle, positive in tiny[slicer]:
            if cycle < len(slicer_decisions[slicer]) and start <= slicer_edges[slicer][cycle] <= end:
                decided = bool(slicer_decisions[slicer][cycle])
                total += 1
                ones += decided
                agree += decided == positive
    if not total:
        raise BenchError("no tiny edge input fell in the timed window")
    figures["edge_tiny_decisions"] = total
    figures["edge_tiny_ones"] = ones
    figures["edge_tiny_with_input_sign"] = agree

    # power
    window = (time >= read[0]) & (time <= read[-1])
    figures["demux_power_uw"] = float(-np.trapezoid(waves["supply"][window], time[window])
                                      / (time[window][-1] - time[window][0]) * corner.vdd * 1e6)

    fewest = min(counts, key=counts.get)
    figures["input_transitions_fewest"] = counts[fewest]
    figures["input_transitions_fewest_flop"] = fewest
    for name in sorted(counts):
        figures[f"input_transitions_{name}"] = counts[name]
    return figures, slacks


def bench(corner_name, folder, wire, words=WORDS):
    started = cpu_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("figures.txt", "failure.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "point.txt").write_text(f"corner = {corner_name}\nwire = {wire:g}\n")
    corner = hand_corner.corner_at(corner_name, folder, wire)
    corner.seed = LANE_SEED

    starts = [entry[6] for entry in SLICERS]
    after_zero, after_one = search_deck(corner, starts)
    waves, flops, tiny, stop = run_deck(corner, after_zero, after_one, words)
    figures, slacks = measure(corner, waves, flops, tiny, stop)

    trips = {"mismatch_seed": LANE_SEED}
    for slicer in EDGE_SLICERS:
        name = SLICERS[slicer][0]
        trips[f"trip_{name}_after_0_mv"] = after_zero[slicer] * 1e3
        trips[f"trip_{name}_after_1_mv"] = after_one[slicer] * 1e3
    figures = {**trips, **figures, "cpu_seconds": cpu_seconds() - started}

    write_slack_table(folder / "flops.txt", slacks)
    text = "\n".join(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
                     for name, value in figures.items()) + "\n"
    print(text, end="")
    (folder / "figures.txt").write_text(text)


# ---------------------------------------------------------------- record

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
# figure, row label, format; a pair of figures shares one row
RECORD_ROWS = [
    (("setup_slack_ps", "setup_slack_flop"), "worst setup slack (ps)", "{:.1f} ({})"),
    (("hold_slack_ps", "hold_slack_flop"), "worst hold slack (ps)", "{:.1f} ({})"),
    (("q_valid_before_ck2_ps", "q_valid_after_ck2_ps"), "q valid before / after the rising ck2 (ps)",
     "{:.0f} / {:.0f}"),
    (("bits_disagreeing", "bits_compared"), "bits disagreeing / compared", "{:.0f} / {:.0f}"),
    (("latency_ck2_cycles",), "latency (ck2 cycles)", "{:.0f}"),
    (("input_transitions_fewest", "input_transitions_fewest_flop"), "fewest transitions at a flop input",
     "{:.0f} ({})"),
    (("trip_even_edge_after_0_mv", "trip_even_edge_after_1_mv"), "even edge slicer trip after a 0 / 1 (mV)",
     "{:.2f} / {:.2f}"),
    (("trip_odd_edge_after_0_mv", "trip_odd_edge_after_1_mv"), "odd edge slicer trip after a 0 / 1 (mV)",
     "{:.2f} / {:.2f}"),
    (("edge_tiny_ones", "edge_tiny_decisions"), "edge decisions at 0.1 mV that gave a 1", "{:.0f} of {:.0f}"),
    (("slicer_clock_to_q_data_max_ps", "slicer_clock_to_q_edge_max_ps"), "slicer clock-to-q, data / edge (ps)",
     "{:.1f} / {:.1f}"),
    (("demux_power_uw",), "demux power (uW)", "{:.1f}"),
    (("cpu_seconds",), "CPU (s)", "{:.0f}"),
]


def read_figures(path):
    """The figures of one run, by name. A line that is not `name = value` fails."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path} line {number} is not a figure: {line[:60]!r}")
        figures[match[1]] = match[2]
    if not figures:
        raise BenchError(f"{path} holds no figure")
    return figures


def read_point(folder):
    """Corner, wire, figures (None for a failed run) and the failure's own line, if it left one."""
    folder = Path(folder)
    point = folder / "point.txt"
    if point.is_file():
        named = read_figures(point)
        if named.get("corner") not in CORNERS or named.get("wire") not in ("1", "2"):
            raise BenchError(f"{point} names no corner and wire of the bench")
        corner, wire = named["corner"], named["wire"]
    else:
        corner, wire = folder.name, "?"
    failure = folder / "failure.txt"
    reason = failure.read_text().strip() if failure.is_file() else "no figures.txt"
    figures = read_figures(folder / "figures.txt") if (folder / "figures.txt").is_file() else None
    return corner, wire, figures, reason


def record_cell(figures, names, style):
    if figures is None:
        return "failed"
    values = []
    for name in names:
        if name not in figures:
            raise BenchError(f"the figure {name} is missing from a run's figures.txt")
        text = figures[name]
        if name.endswith("_flop"):
            values.append(text)
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise BenchError(f"the figure {name} is not a number: {text!r}") from None
    return style.format(*values)


def write_record(path, folders, command):
    if not folders:
        raise BenchError("the record needs at least one run folder")
    points = [read_point(folder) for folder in folders]
    order = list(CORNERS)
    ranked = sorted(range(len(points)), key=lambda index: (order.index(points[index][0])
                                                          if points[index][0] in order else len(order),
                                                          points[index][1]))
    points = [points[index] for index in ranked]
    heads = [f"{corner} wire {wire}" for corner, wire, _, _ in points]
    lines = [
        "# Slicer-and-demux bench",
        "",
        f"Generated by `{command}` from the run folders "
        + ", ".join(f"`{folder}`" for folder in folders) + ". Edit the bench, not this file.",
        "",
        "The bench clocks the lane's six transistor slicers and the demux from real-edge clocks, with seed-1 mismatch "
        "drawn under the lane's own instance paths and every load as in the lane. It first searches each slicer's "
        "trip point after a forced 0 and after a forced 1 in that same circuit. The run then puts the data slicers' "
        "PAM3 levels at least 25 mV from their own trips and gives the edge slicers 0.1 mV inputs centred on the "
        "trip after the forcing cycle before them, so those decisions come late and go either way.",
        "",
        "Slack is the margin at a flop's input against its capturing clock edge at VDD/2 less 25 ps, so a flop "
        "meets its budget at zero or more. The q outputs are compared bit for bit with each slicer's q as it samples "
        "again, at the latency with the fewest disagreements. A point whose run stopped is shown as failed.",
        "",
        "| figure | " + " | ".join(heads) + " |",
        "| --- |" + " --- |" * len(heads),
        "| status | " + " | ".join("measured" if figures is not None else f"failed: {reason}"
                                   for _, _, figures, reason in points) + " |",
    ]
    for names, label, style in RECORD_ROWS:
        lines.append(f"| {label} | " + " | ".join(record_cell(figures, names, style)
                                                  for _, _, figures, _ in points) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The slicer-and-demux bench at one corner, or its record.")
    parser.add_argument("folders", nargs="+", type=Path, help="run folder, or with --record every run folder")
    parser.add_argument("--corner", choices=list(CORNERS))
    parser.add_argument("--wire", type=float, choices=(1.0, 2.0))
    parser.add_argument("--record", type=Path, metavar="PATH", help="write the record of the run folders to PATH")
    options = parser.parse_args(arguments)
    try:
        if options.record:
            command = " ".join(["python3 bench/characterise/demux_bench.py", "--record", str(options.record),
                                *map(str, options.folders)])
            write_record(options.record, options.folders, command)
            return 0
        if len(options.folders) != 1 or options.corner is None or options.wire is None:
            parser.error("a run takes one folder, --corner and --wire")
        try:
            bench(options.corner, options.folders[0], options.wire)
        except BenchError as error:
            (options.folders[0] / "failure.txt").write_text(f"{error}\n")
            raise
    except BenchError as error:
        print(f"demux_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
