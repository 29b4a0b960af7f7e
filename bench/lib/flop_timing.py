"""Flop timing read from waveforms: crossings, every TSPC flop of the demux, and setup and hold slack."""

from pathlib import Path

import numpy as np

from lib.common import BenchError

ROOT = Path(__file__).resolve().parents[2]
# The demux's budget for setup and hold at every flop
MARGIN = 25e-12


def checked_wave(times, values, what):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BenchError(f"{what}: times and values do not pair up")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError(f"{what}: the waveform is not finite")
    if np.any(np.diff(times) <= 0):
        raise BenchError(f"{what}: time does not rise")
    return times, values


def crossings(times, values, level, what="waveform"):
    """Times at which a waveform crosses a level either way, by linear interpolation, and whether each rises."""
    times, values = checked_wave(times, values, what)
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def rising(times, values, level, what="clock"):
    found, up = crossings(times, values, level, what)
    return found[up]


def flop_slack(data, edges, margin=MARGIN, what="flop"):
    """Worst setup and hold slack of one flop, less the margin: setup from the last input transition before each
    capturing edge, hold from the edge to the next transition. An edge without a transition on that side gives
    no figure, and a flop with no figure on a side fails."""
    data, edges = np.sort(np.asarray(data, float)), np.asarray(edges, float)
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(edges))):
        raise BenchError(f"{what}: a transition or clock edge is not finite")
    if edges.size == 0:
        raise BenchError(f"{what}: no capturing clock edge")
    if data.size == 0:
        raise BenchError(f"{what}: no transition at its input, so its slack is undefined")
    setup, hold = [], []
    for edge in edges:
        before = data[data <= edge]
        after = data[data > edge]
        if before.size:
            setup.append(edge - before[-1])
        if after.size:
            hold.append(after[0] - edge)
    if not setup or not hold:
        raise BenchError(f"{what}: no transition {'before' if not setup else 'after'} any capturing edge, "
                         "so its slack is undefined")
    return min(setup) - margin, min(hold) - margin


def worst_slack(slacks):
    """The worst setup slack and the worst hold slack over every flop, each with its flop (the first of equals)."""
    if not slacks:
        raise BenchError("no flop to take the worst slack of")
    names = list(slacks)
    setup = min(names, key=lambda name: slacks[name][0])
    hold = min(names, key=lambda name: slacks[name][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def demux_flops(netlist=ROOT / "analog" / "demux.sp"):
    """Every TSPC flop of the demux as (name, input net, clock net), read from its input stack: the gate of
    <name>_p1 is the input and the gate of <name>_p2 the clock."""
    gates = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][:1] in "Nn" and len(fields) > 3:
            gates[fields[0][1:].lower()] = fields[2].lower()
    flops = [(name[:-3], gate, gates.get(name[:-3] + "_p2")) for name, gate in gates.items() if name.endswith("_p1")]
    if not flops or any(clock is None for _, _, clock in flops):
        raise BenchError(f"{netlist}: the flops' input stacks cannot be read")
    return flops


def write_slack_table(path, slacks):
    """Every flop's setup and hold slack in ps, one line a flop."""
    table = [f"{'flop':18s} {'setup slack ps':>15s} {'hold slack ps':>14s}"]
    table += [f"{name:18s} {setup * 1e12:15.1f} {hold * 1e12:14.1f}" for name, (setup, hold) in slacks.items()]
    Path(path).write_text("\n".join(table) + "\n")
