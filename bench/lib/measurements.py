"""Measurements of the lane's runs: the logic's log, decisions, eyes, clock edges and energy."""

import numpy as np

from lib.common import BenchError
from lib.lane_constants import UI

# A boundary whose CTLE output changes sign within this time of its edge slicer's fitted sampling instant is too
# close to call: 4 ps of aperture and about 2 ps of spread in a StrongARM's decision time with its input's history.
APERTURE = 6e-12


def rising_edges(times, values, level):
    """Times at which a waveform rises through a level, by linear interpolation."""
    times, values = np.asarray(times), np.asarray(values)
    if times.size < 2:
        raise BenchError("a waveform has fewer than two points")
    above = values >= level
    cross = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = times[cross], times[cross + 1], values[cross], values[cross + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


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
