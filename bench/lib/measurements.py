"""Measurements of the lane's runs: the logic's log, decisions, eyes, levels, clock edges and energy."""

import numpy as np

from lib.common import BenchError
from lib.lane_constants import CODES, T_SYMBOL0, UI

# A boundary whose CTLE output changes sign within this time of its edge slicer's fitted sampling instant is too
# close to call: 4 ps of aperture and about 2 ps of spread in a StrongARM's decision time with its input's history.
APERTURE = 6e-12

# An upper decision without its lower one is no thermometer code. It decodes to a value no symbol has, so that a
# swapped upper and lower slicer pair shows as errors instead of passing for 0.
INVALID = 2

# A lane that decides the pattern scores 1 and a dead lane about 0.
CORRELATION_FLOOR = 0.9

# Latency budget of the demux and deser, from the oldest symbol's sample to its ck2 cycle's Q line
HANDOVER = 8 * UI
LATENCY_SLACK = 1.5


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
            if upper and lower:
                symbols.append(1)
            elif lower:
                symbols.append(0)
            elif upper:
                symbols.append(INVALID)
            else:
                symbols.append(-1)
            edges.append((bits >> (8 + slot)) & 1)
            times.append(when)
    return np.array(symbols), np.array(edges), np.array(times)


def pairs_at_lag(decided, sent, lag, first=0):
    """Index ranges that put decided[i] against sent[i + lag], from decided index `first` on."""
    start = max(first, -lag)
    stop = min(len(decided), len(sent) - lag)
    return start, stop


def align_by_correlation(decided, sent, largest_lag):
    """The lag L (decided[i] against sent[i + L]) with the highest correlation, searched over +-largest_lag.

    The score is dot(decided, sent) / dot(sent, sent) over the pairs, with INVALID counted as 0."""
    decided, sent = np.asarray(decided), np.asarray(sent, float)
    if decided.size == 0 or sent.size == 0:
        raise BenchError("nothing to correlate")
    decided = np.where(decided == INVALID, 0, decided).astype(float)
    best, best_lag = None, None
    for lag in range(-largest_lag, largest_lag + 1):
        start, stop = pairs_at_lag(decided, sent, lag)
        if stop - start < 32:
            continue
        reference = sent[start + lag:stop + lag]
        power = float(np.dot(reference, reference))
        if power == 0:
            continue
        score = float(np.dot(decided[start:stop], reference)) / power
        if best is None or score > best:
            best, best_lag = score, lag
    if best_lag is None:
        raise BenchError("too few symbols to find the latency")
    if best < CORRELATION_FLOOR:
        raise BenchError(f"the decisions do not follow the pattern: best correlation {best:.3f} at lag {best_lag}, "
                         f"floor {CORRELATION_FLOOR}")
    return best_lag, best


# The deck launches symbol k at T_SYMBOL0 + k * UI, and its slicer samples it at the pulse peak. The oldest symbol of
# a ck2 cycle reaches the logic two ck2 rises (8 UI) after its sample, so the first Q line names the symbol that
# decided index 0 should hold. We allow 1.5 symbols either way for the handover's own spread and the rounding.
def check_latency(lag, first_cycle_time, pulse_peak):
    """The expected lag and its range (lowest, highest) from the deck's timing. Fails when `lag` lies outside."""
    expected = int(np.floor((first_cycle_time - HANDOVER - T_SYMBOL0 - pulse_peak) / UI + 0.5))
    lowest = int(np.floor(expected - LATENCY_SLACK))
    highest = int(np.ceil(expected + LATENCY_SLACK))
    if not lowest <= lag <= highest:
        raise BenchError(f"latency of {lag} symbols lies outside {lowest} to {highest} (expected {expected} from a "
                         f"first ck2 cycle at {first_cycle_time * 1e12:.0f} ps and a pulse peak at "
                         f"{pulse_peak * 1e12:.0f} ps)")
    return expected, (lowest, highest)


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


def eye_openings(times, signal, symbols, t_first, skip=16, step=1e-12):
    """Inner openings of both PAM3 eyes against the sampling phase (seconds after each symbol's launch).

    Returns (phases, upper, lower) over six UI of phase."""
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
    return phases, upper, lower


def open_span(opening, centre):
    """First and last index of the run of positive openings that contains `centre`."""
    left = centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = centre
    while right < opening.size - 1 and opening[right + 1] > 0:
        right += 1
    return left, right


def eye_metrics(times, signal, symbols, t_first, skip=16, step=1e-12):
    """The smaller eye at the phase that maximises it, the narrower eye's span of phase with a positive opening in
    UI, and that phase: (height, width_ui, phase)."""
    phases, upper, lower = eye_openings(times, signal, symbols, t_first, skip, step)
    smaller = np.minimum(upper, lower)
    best = int(np.argmax(smaller))
    widths = []
    for opening in (upper, lower):
        if opening[best] <= 0:
            widths.append(0.0)
            continue
        left, right = open_span(opening, best)
        widths.append(min((right - left + 1) * step, UI) / UI)
    return float(smaller[best]), float(min(widths)), float(phases[best])


def eye_middle(phases, upper, lower):
    """Middle of the span of phase, around the best phase of the smaller eye, over which both eyes are open."""
    phases, upper, lower = np.asarray(phases), np.asarray(upper), np.asarray(lower)
    if phases.size == 0 or phases.size != upper.size or phases.size != lower.size:
        raise BenchError("eye middle: phases and openings do not pair up")
    smaller = np.minimum(upper, lower)
    best = int(np.argmax(smaller))
    if smaller[best] <= 0:
        raise BenchError(f"eye middle: no phase opens both eyes (best smaller opening {smaller[best] * 1e3:.1f} mV)")
    left, right = open_span(smaller, best)
    return float((phases[left] + phases[right]) / 2)


def checked_waveform(times, signal, what):
    """Times and values of a waveform as float arrays, refused when they are missing, unpaired or not finite."""
    try:
        times, signal = np.asarray(times, float), np.asarray(signal, float)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: waveform missing or garbled") from None
    if (times.ndim != 1 or times.size < 2 or times.shape != signal.shape or not np.all(np.isfinite(times))
            or not np.all(np.isfinite(signal)) or np.any(np.diff(times) < 0)):
        raise BenchError(f"{what}: waveform missing or garbled")
    return times, signal


def checked_pattern(symbols, what):
    """The sent symbols as an integer array, refused unless every one is -1, 0 or +1."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.isin(symbols, (-1, 0, 1))):
        raise BenchError(f"{what}: the pattern is missing or holds a symbol other than -1, 0 and +1")
    return symbols.astype(int)


LEVEL_NAMES = {1: "plus", 0: "zero", -1: "minus"}


def levels_at_instants(instants, times, signal, symbols, t_first, middle, skip=16, read_first=None):
    """Top and bottom of each level, centre and height of each inner eye, and the instants' mean phase after their
    symbols' launch, at one clock's own sampling instants.

    Each instant samples the symbol whose eye middle lies nearest it, symbol k being launched at t_first + k * UI.
    The waveform is read at that same phase after the symbol's launch on its own time axis, where symbol 0 is
    launched at read_first (t_first unless given). That way a model run on the same symbols is read exactly where
    the transistors were sampled. Instants before symbol `skip` or past the pattern are left out, and their symbol
    indices are returned as "symbols"."""
    times, signal = checked_waveform(times, signal, "levels")
    symbols = checked_pattern(symbols, "levels")
    try:
        instants = np.asarray(instants, float)
    except (TypeError, ValueError):
        raise BenchError("levels: sampling instants garbled") from None
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise BenchError("levels: sampling instants garbled")

    # symbol and phase of each instant
    index = np.rint((instants - t_first - middle) / UI).astype(int)
    keep = (index >= skip) & (index < symbols.size)
    index = index[keep]
    if index.size < 16:
        raise BenchError(f"levels: only {index.size} sampling instants fall on the pattern")
    phases = instants[keep] - t_first - index * UI
    reads = (t_first if read_first is None else read_first) + index * UI + phases
    if np.any(reads < times[0]) or np.any(reads > times[-1]):
        raise BenchError("levels: a sampling instant lies outside the waveform")
    levels = symbols[index]
    if not {-1, 0, 1} <= set(levels.tolist()):
        raise BenchError("levels: the sampled symbols lack one of the three levels")

    values = np.interp(reads, times, signal)
    result = {}
    for level, name in LEVEL_NAMES.items():
        result[f"{name}_top"] = float(values[levels == level].max())
        result[f"{name}_bottom"] = float(values[levels == level].min())
    result["upper_height"] = result["plus_bottom"] - result["zero_top"]
    result["upper_centre"] = (result["plus_bottom"] + result["zero_top"]) / 2
    result["lower_height"] = result["zero_bottom"] - result["minus_top"]
    result["lower_centre"] = (result["zero_bottom"] + result["minus_top"]) / 2
    result.update(phase=float(np.mean(phases)), count=int(index.size), symbols=index)
    return result


def openings_at_instants(instants, times, signal, symbols, t_first, middle, skip=16):
    """Both inner openings over the data slicers' own sampling instants, each instant taken as a sample of the
    symbol whose eye middle lies nearest to it."""
    instants = np.asarray(instants, float)
    times, signal = np.asarray(times), np.asarray(signal)
    if times.size < 2 or times.size != signal.size:
        raise BenchError("openings: waveform missing or garbled")
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise BenchError("openings: sampling instants garbled")
    if np.any(instants < times[0]) or np.any(instants > times[-1]):
        raise BenchError("openings: a sampling instant lies outside the waveform")

    levels = levels_at_instants(instants, times, signal, symbols, t_first, middle, skip)
    upper, lower = levels["upper_height"], levels["lower_height"]
    return {"upper": upper, "lower": lower, "smaller": min(upper, lower), "phase": levels["phase"],
            "count": levels["count"], "upper_centre": levels["upper_centre"], "lower_centre": levels["lower_centre"]}


def outer_crossings(times, signal, symbols, t_first, middle, later=None, skip=16):
    """Mean zero crossing of the outer transitions after the later symbol's launch: rising (-1 to +1), falling
    (+1 to -1) and both, with their counts.

    A boundary's window runs from the earlier symbol's eye middle to the later one's, and the crossing taken is the
    one in the transition's own direction nearest the window's centre. Only boundaries into the symbols listed in
    `later` count (every symbol from `skip` on unless given)."""
    times, signal = checked_waveform(times, signal, "crossings")
    symbols = checked_pattern(symbols, "crossings")
    later = np.arange(skip, symbols.size) if later is None else np.asarray(later)
    if (later.ndim != 1 or later.size == 0 or not np.issubdtype(later.dtype, np.integer) or np.any(later < 1)
            or np.any(later >= symbols.size)):
        raise BenchError("crossings: the later symbols' indices are missing or garbled")

    found = {1: [], -1: []}
    for k in np.unique(later):
        direction = int(symbols[k])
        if direction == 0 or symbols[k - 1] != -direction:
            continue
        launch = t_first + k * UI
        start, end = launch + middle - UI, launch + middle
        if start < times[0] or end > times[-1]:
            raise BenchError(f"crossings: the boundary into symbol {k} lies outside the waveform")
        first = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
        last = int(np.searchsorted(times, end, side="left"))
        window_times, window_values = times[first:last + 1], signal[first:last + 1]
        above = window_values >= 0
        steps = np.nonzero((~above[:-1] & above[1:]) if direction == 1 else (above[:-1] & ~above[1:]))[0]
        t0, t1 = window_times[steps], window_times[steps + 1]
        v0, v1 = window_values[steps], window_values[steps + 1]
        crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
        crossings = crossings[(crossings >= start) & (crossings <= end)]

        # A transition that never reaches the other side has no crossing to average, so it fails rather than
        # leaving the mean to the boundaries that did cross.
        if crossings.size == 0:
            kind = "rising" if direction == 1 else "falling"
            raise BenchError(f"crossings: the {kind} boundary into symbol {k} does not cross zero between its eye "
                             f"middles")
        centre = launch + middle - UI / 2
        found[direction].append(float(crossings[np.argmin(np.abs(crossings - centre))] - launch))

    if not found[1] or not found[-1]:
        raise BenchError(f"crossings: {len(found[1])} rising and {len(found[-1])} falling outer boundaries, "
                         f"both kinds needed")
    both = found[1] + found[-1]
    return {"rising": float(np.mean(found[1])), "rising_count": len(found[1]),
            "falling": float(np.mean(found[-1])), "falling_count": len(found[-1]),
            "both": float(np.mean(both)), "count": len(both)}


def code_excursion(codes, start):
    """Signed largest distance of the interpolator codes from the start code, across the wrap (-32 to 31)."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise BenchError("code excursion: no code")
    if codes.ndim != 1 or not 0 <= start < CODES or np.any((codes < 0) | (codes >= CODES)):
        raise BenchError(f"code excursion: a code lies outside 0 to {CODES - 1}")
    distances = (codes.astype(int) - int(start) + CODES // 2) % CODES - CODES // 2
    return int(distances[int(np.argmax(np.abs(distances)))])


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
