"""Known answers for the lane's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import lane  # noqa: E402
from lib import measurements  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.lane_constants import T_SYMBOL0, UI  # noqa: E402

CASES = ROOT / "tests" / "cases"


# logic log

def test_logic_log_is_read():
    log = measurements.parse_logic_log((CASES / "logic_short.log").read_text())
    assert len(log["cycles"]) == 3 and log["cycles"][1][1] == 0x0A5
    assert log["cycles"][1][0] == pytest.approx(1500e-12)
    assert log["words"][1]["symbols_checked"] == 8 and log["words"][1]["code"] == 21
    assert log["selects"][0][1] == 1 and log["selects"][0][0] == pytest.approx(2700e-12)


def test_garbled_logic_log_fails():
    with pytest.raises(BenchError, match="line 3"):
        measurements.parse_logic_log((CASES / "logic_garbled.log").read_text())


def test_empty_logic_log_fails():
    with pytest.raises(BenchError, match="no ck2 cycle"):
        measurements.parse_logic_log("")


# decisions

def test_cycle_decode_order_and_levels():
    # s0 = +1 (11), s1 = 0 (upper 0, lower 1), s2 = -1 (00), s3 = upper without lower (10)
    bits = 0b11 | (0b10 << 2) | (0b00 << 4) | (0b01 << 6) | (0b0101 << 8)
    symbols, edges, _ = measurements.decode_cycles([(0.0, bits)])
    assert symbols.tolist() == [1, 0, -1, measurements.INVALID]
    assert edges.tolist() == [1, 0, 1, 0]
    assert measurements.INVALID not in (-1, 0, 1)


def q_words(symbols, swapped=False, first=1e-9):
    """Q words of a ck2 cycle each, four slots of (upper, lower) a word, with the pair swapped if asked."""
    pairs = {1: (1, 1), 0: (0, 1), -1: (0, 0)}
    cycles = []
    for start in range(0, len(symbols) - 3, 4):
        bits = 0
        for slot, symbol in enumerate(symbols[start:start + 4]):
            upper, lower = pairs[symbol]
            if swapped:
                upper, lower = lower, upper
            bits |= (upper << (2 * slot)) | (lower << (2 * slot + 1))
        cycles.append((first + start * UI, bits))
    return cycles


def test_swapped_slicer_pair_gives_an_error_for_every_zero():
    sent = lane.lane_symbols(300)
    decided, _, _ = measurements.decode_cycles(q_words(sent[5:5 + 200]))
    lag, score = measurements.align_by_correlation(decided, sent, 40)
    assert (lag, score) == (5, 1.0)
    assert measurements.count_symbol_errors(decided, sent, lag, 0) == (0, 200)

    decided, _, _ = measurements.decode_cycles(q_words(sent[5:5 + 200], swapped=True))
    lag, score = measurements.align_by_correlation(decided, sent, 40)
    assert (lag, score) == (5, 1.0)
    zeros = sent[5:5 + 200].count(0)
    assert zeros > 40
    assert measurements.count_symbol_errors(decided, sent, lag, 0) == (zeros, 200)


def test_invalid_decisions_never_match_a_level():
    sent = lane.lane_symbols(300)
    values = np.array(sent[:200], float) * 0.1
    decided = np.array(sent[3:200])
    assert measurements.match_samples(decided, values, 0.05) == 3
    decided[::4] = measurements.INVALID
    assert measurements.match_samples(decided, values, 0.05, least=0.7) == 3
    with pytest.raises(BenchError, match="0.75"):
        measurements.match_samples(decided, values, 0.05)


def test_latency_found_and_errors_counted():
    sent = lane.lane_symbols(300)
    decided = np.array(sent[7:7 + 200])
    lag, _ = measurements.align_by_correlation(decided, sent, 40)
    assert lag == 7
    assert measurements.count_symbol_errors(decided, sent, lag, 10) == (0, 190)
    decided[50] = -decided[50] if decided[50] else 1
    assert measurements.count_symbol_errors(decided, sent, lag, 10) == (1, 190)
    errors, _ = measurements.count_symbol_errors(decided, sent, lag + 1, 10)
    assert errors > 50


def test_decisions_ahead_of_the_pattern_give_a_negative_lag():
    sent = lane.lane_symbols(300)
    decided = np.array([-1] * 9 + sent[:200])
    lag, _ = measurements.align_by_correlation(decided, sent, 40)
    assert lag == -9
    assert measurements.count_symbol_errors(decided, sent, lag, 12) == (0, 197)


def test_invalid_decisions_count_as_zero_in_the_score():
    sent = lane.lane_symbols(300)
    decided = np.array(sent[7:7 + 200])
    nonzero = np.nonzero(decided)[0]
    decided[nonzero[::20]] = measurements.INVALID
    lag, score = measurements.align_by_correlation(decided, sent, 40)
    assert lag == 7 and score == pytest.approx(1 - nonzero[::20].size / nonzero.size)
    assert 0.94 < score < 0.96


@pytest.mark.parametrize("level", [-1, 0])
def test_dead_lane_fails_the_correlation_floor(level):
    sent = lane.lane_symbols(300)
    with pytest.raises(BenchError, match="best correlation .* at lag"):
        measurements.align_by_correlation(np.full(200, level), sent, 40)


def test_stream_with_a_tenth_flipped_fails_the_correlation_floor():
    sent = lane.lane_symbols(300)
    decided = np.array(sent[7:7 + 200])
    nonzero = np.nonzero(decided)[0]
    decided[nonzero[::40]] *= -1
    lag, score = measurements.align_by_correlation(decided, sent, 40)
    assert lag == 7 and score == pytest.approx(1 - 2 * nonzero[::40].size / nonzero.size)
    decided[nonzero[20::40]] *= -1
    decided[nonzero[10::20]] *= -1
    expected = 1 - 2 * nonzero[::10].size / nonzero.size
    with pytest.raises(BenchError, match=f"best correlation {expected:.3f} at lag 7"):
        measurements.align_by_correlation(decided, sent, 40)


# latency

def test_latency_of_the_typical_run_lies_in_its_range():
    # first Q line at 911 ps, pulse peak 199 ps: (911 - 1000 - 400 - 199) / 125 = -5.504 symbols
    assert measurements.check_latency(-6, 911e-12, 199e-12) == (-6, (-8, -4))
    for lag in (-8, -4):
        measurements.check_latency(lag, 911e-12, 199e-12)
    for lag in (-9, -3):
        with pytest.raises(BenchError, match=f"{lag} symbols .*expected -6"):
            measurements.check_latency(lag, 911e-12, 199e-12)


def test_latency_follows_the_first_cycle_and_the_pulse_peak():
    first = T_SYMBOL0 + 8 * UI + 199e-12 + 10 * UI
    assert measurements.check_latency(10, first, 199e-12) == (10, (8, 12))
    assert measurements.check_latency(8, first + 3 * UI, 199e-12 + 5 * UI) == (8, (6, 10))
    with pytest.raises(BenchError, match="expected 10"):
        measurements.check_latency(13, first, 199e-12)


def test_real_lane_log_decodes_aligns_and_meets_its_latency():
    text = (CASES / "lane_count_tt.log").read_text().split("\n", 1)[1]
    log = measurements.parse_logic_log(text)
    decided, _, cycle_times = measurements.decode_cycles(log["cycles"])
    sent = lane.lane_symbols(256)
    lag, score = measurements.align_by_correlation(decided, sent, 48)
    assert lag == -6 and score == pytest.approx(1.0)
    # the same run measured its pulse peak at 213 ps
    assert measurements.check_latency(lag, log["cycles"][0][0], 213e-12) == (-6, (-8, -4))
    first = int(np.searchsorted(cycle_times, log["words"][1]["time"], side="right"))
    assert measurements.count_symbol_errors(decided, sent, lag, first) == (0, len(decided) - first)


# eye

def ramp_waveform(levels, symbols, ramp, first=100e-12, step=0.5e-12):
    """Each symbol holds its level, entered by a linear ramp of `ramp` seconds from the boundary."""
    times = np.arange(0, first + (len(symbols) + 1) * UI, step)
    values = np.full(times.size, levels[0])
    previous = levels[0]
    for index, symbol in enumerate(symbols):
        start = first + index * UI
        inside = (times >= start) & (times < start + UI)
        fraction = np.clip((times[inside] - start) / ramp, 0, 1)
        values[inside] = previous + (levels[symbol] - previous) * fraction
        previous = levels[symbol]
    return times, values


@pytest.mark.parametrize("upper, lower", [(0.080, 0.120), (0.120, 0.080)])
def test_eye_picks_the_worse_eye_in_both_orders(upper, lower):
    symbols = lane.lane_symbols(200)
    levels = {1: upper, 0: 0.0, -1: -lower}
    ramp = 40e-12
    times, values = ramp_waveform(levels, symbols, ramp)
    height, width, _ = measurements.eye_metrics(times, values, np.array(symbols), 100e-12)
    assert height == pytest.approx(0.080, abs=1e-4)
    # full-swing entry sets the opening's start: ramp * swing / (swing + eye) for each eye
    swing = upper + lower
    expected = min(UI - ramp * swing / (swing + upper), UI - ramp * swing / (swing + lower)) / UI
    assert width == pytest.approx(expected, abs=2e-12 / UI)


def test_eye_centres_sit_mid_way_in_each_eye():
    symbols = lane.lane_symbols(200)
    times, values = ramp_waveform({1: 0.080, 0: 0.0, -1: -0.120}, symbols, 40e-12)
    upper, lower = measurements.eye_centres(times, values, np.array(symbols), 100e-12, 100e-12)
    assert upper == pytest.approx(0.040, abs=1e-4) and lower == pytest.approx(-0.060, abs=1e-4)


def test_eye_with_inverted_signal_is_closed():
    symbols = lane.lane_symbols(200)
    times, values = ramp_waveform({1: 0.1, 0: 0.0, -1: -0.1}, symbols, 20e-12)
    height, width, _ = measurements.eye_metrics(times, -values, np.array(symbols), 100e-12)
    assert height < 0 and width == 0


def test_eye_garbled_input_fails():
    with pytest.raises(BenchError):
        measurements.eye_metrics(np.array([0.0]), np.array([0.0, 1.0]), np.array([1, 0, -1]), 0.0)
    with pytest.raises(BenchError, match="levels"):
        measurements.eye_metrics(np.arange(10) * 1e-9, np.zeros(10), np.ones(40, int), 0.0)


# the trained lane's eye

def knot_waveform(levels, symbols, ramp, first=100e-12, step=0.5e-12):
    """Each symbol holds its level after a linear ramp of `ramp` seconds from the previous one, pattern then held."""
    starts = first + np.arange(len(symbols)) * UI
    knot_times = np.concatenate([[0.0], np.ravel(np.column_stack([starts, starts + ramp]))])
    values = [levels[symbol] for symbol in symbols]
    knot_values = np.concatenate([[values[0]], np.ravel(np.column_stack([[values[0]] + values[:-1], values]))])
    times = np.arange(0, first + (len(symbols) + 1) * UI, step)
    return times, np.interp(times, knot_times, knot_values)


def ramp_openings(upper, lower, fraction):
    """Both inner openings and eye centres a fraction of the ramp into each symbol, every transition present."""
    top, mid_high = -lower + (upper + lower) * fraction, upper * (1 - fraction)
    mid_low, bottom = -lower * (1 - fraction), upper - (upper + lower) * fraction
    return top - mid_high, mid_low - bottom, (top + mid_high) / 2, (mid_low + bottom) / 2


@pytest.mark.parametrize("upper, lower", [(0.080, 0.120), (0.120, 0.080)])
def test_eye_middle_of_an_asymmetric_eye(upper, lower):
    symbols = lane.lane_symbols(200)
    ramp = 40e-12
    times, values = knot_waveform({1: upper, 0: 0.0, -1: -lower}, symbols, ramp)
    phases, upper_opening, lower_opening = measurements.eye_openings(times, values, np.array(symbols), 100e-12)
    # the smaller eye opens last on the ramp into a symbol and closes first on the ramp out of it
    small, large = min(upper, lower), max(upper, lower)
    opens = ramp * (small + large) / (2 * small + large)
    closes = UI + ramp * small / (2 * small + large)
    middle = measurements.eye_middle(phases, upper_opening, lower_opening)
    assert middle == pytest.approx((opens + closes) / 2, abs=1e-12)
    assert middle == pytest.approx(82.5e-12, abs=1e-12)


def test_eye_middle_needs_both_eyes_open_around_the_best_phase():
    phases = np.arange(0, 300e-12, 1e-12)
    # upper open from 20 to 100 ps, lower from 40 to 130 ps, and a lesser pair open from 200 to 280 ps
    upper = np.where((phases >= 20e-12) & (phases <= 100e-12), 0.10, -0.01)
    lower = np.where((phases >= 40e-12) & (phases <= 130e-12), 0.12, -0.01)
    upper[(phases >= 200e-12) & (phases <= 280e-12)] = 0.05
    lower[(phases >= 200e-12) & (phases <= 280e-12)] = 0.05
    assert measurements.eye_middle(phases, upper, lower) == pytest.approx(70e-12)
    assert measurements.eye_middle(phases, lower, upper) == pytest.approx(70e-12)
    with pytest.raises(BenchError, match="no phase opens both"):
        measurements.eye_middle(phases, np.where(phases < 150e-12, 0.1, -0.1), np.where(phases < 150e-12, -0.1, 0.1))
    with pytest.raises(BenchError, match="pair up"):
        measurements.eye_middle(phases, upper[:-1], lower)


@pytest.mark.parametrize("upper, lower", [(0.080, 0.120), (0.120, 0.080)])
def test_openings_at_the_slicers_own_instants(upper, lower):
    symbols = lane.lane_symbols(200)
    ramp = 40e-12
    times, values = knot_waveform({1: upper, 0: 0.0, -1: -lower}, symbols, ramp)
    # every symbol sampled 30 ps in, three quarters up its ramp, ckd and ckdb edges shuffled together
    instants = 100e-12 + np.arange(0, 201) * UI + 30e-12
    np.random.default_rng(1).shuffle(instants)
    result = measurements.openings_at_instants(instants, times, values, np.array(symbols), 100e-12, 82.5e-12)
    upper_opening, lower_opening, upper_centre, lower_centre = ramp_openings(upper, lower, 0.75)
    assert result["count"] == 200 - 16
    assert result["upper"] == pytest.approx(upper_opening, abs=1e-6)
    assert result["lower"] == pytest.approx(lower_opening, abs=1e-6)
    assert result["smaller"] == pytest.approx(0.010, abs=1e-6)
    assert result["upper_centre"] == pytest.approx(upper_centre, abs=1e-6)
    assert result["lower_centre"] == pytest.approx(lower_centre, abs=1e-6)
    assert result["phase"] == pytest.approx(30e-12, abs=1e-15)


def test_openings_take_both_clock_phases_and_samples_past_the_boundary():
    symbols = lane.lane_symbols(200)
    times, values = knot_waveform({1: 0.08, 0: 0.0, -1: -0.12}, symbols, 40e-12)
    # even symbols sampled 50 ps in, odd ones 130 ps in, an eighth of the way into the next symbol's ramp
    even = 100e-12 + np.arange(0, 200, 2) * UI + 50e-12
    odd = 100e-12 + np.arange(1, 200, 2) * UI + 130e-12
    result = measurements.openings_at_instants(np.concatenate([odd, even]), times, values, np.array(symbols),
                                               100e-12, 82.5e-12)
    assert result["count"] == 184 and result["phase"] == pytest.approx(90e-12, abs=1e-15)
    assert result["upper"] == pytest.approx(0.08 - 0.28 / 8, abs=1e-6)
    assert result["lower"] == pytest.approx(0.12 - 0.32 / 8, abs=1e-6)
    assert result["upper_centre"] == pytest.approx((0.08 - 0.20 / 8 + 0.08 / 8) / 2, abs=1e-6)
    assert result["lower_centre"] == pytest.approx((-0.12 / 8 - 0.12 + 0.20 / 8) / 2, abs=1e-6)


def test_openings_refuse_garbled_or_missing_input():
    symbols = np.array(lane.lane_symbols(200))
    times, values = knot_waveform({1: 0.08, 0: 0.0, -1: -0.12}, list(symbols), 40e-12)
    instants = 100e-12 + np.arange(0, 200) * UI + 80e-12
    with pytest.raises(BenchError, match="garbled"):
        measurements.openings_at_instants(instants, times, values[:-1], symbols, 100e-12, 82.5e-12)
    with pytest.raises(BenchError, match="garbled"):
        measurements.openings_at_instants(np.append(instants, np.nan), times, values, symbols, 100e-12, 82.5e-12)
    with pytest.raises(BenchError, match="outside the waveform"):
        measurements.openings_at_instants(np.append(instants, 1e-6), times, values, symbols, 100e-12, 82.5e-12)
    with pytest.raises(BenchError, match="only 15"):
        measurements.openings_at_instants(instants[:31], times, values, symbols, 100e-12, 82.5e-12)
    with pytest.raises(BenchError, match="three levels"):
        measurements.openings_at_instants(instants, times, values, np.where(symbols == -1, 0, symbols), 100e-12,
                                          82.5e-12)


# levels and crossings, model against transistors

LEVELS = {1: 0.20, 0: 0.01, -1: -0.30}
DELAY = 60e-12
MIDDLE = 142.5e-12


def held_waveform(held, ramp, first, step=0.5e-12):
    """Each symbol ramps linearly from the previous held value to its own over `ramp` seconds after its boundary."""
    starts = first + np.arange(len(held)) * UI
    knot_times = np.concatenate([[0.0], np.ravel(np.column_stack([starts, starts + ramp]))])
    knot_values = np.concatenate([[held[0]], np.ravel(np.column_stack([[held[0]] + list(held[:-1]), held]))])
    times = np.arange(0, first + (len(held) + 1) * UI, step)
    return times, np.interp(times, knot_times, knot_values)


def with_memory(symbols):
    """Held values with a tenth of the previous symbol's level added, so that every level has a spread."""
    return [LEVELS[symbol] + 0.1 * LEVELS[previous] for previous, symbol in zip([symbols[0]] + symbols[:-1], symbols)]


def even_instants(t_first):
    """A data clock on the even symbols, alternately 130 and 140 ps after each launch, past the 40 ps ramp."""
    return t_first + DELAY + np.arange(0, 200, 2) * UI + np.tile([70e-12, 80e-12], 50)


def test_levels_at_a_clocks_own_instants():
    symbols = lane.lane_symbols(200)
    times, values = held_waveform(with_memory(symbols), 40e-12, T_SYMBOL0 + DELAY)
    result = measurements.levels_at_instants(even_instants(T_SYMBOL0), times, values, np.array(symbols), T_SYMBOL0,
                                             MIDDLE)

    # every level follows both outer levels among the sampled symbols, so its spread is known
    pairs = {(symbols[k - 1], symbols[k]) for k in range(16, 200, 2)}
    assert {(-1, level) for level in LEVELS} | {(1, level) for level in LEVELS} <= pairs
    expected = {"plus_top": 0.22, "plus_bottom": 0.17, "zero_top": 0.03, "zero_bottom": -0.02, "minus_top": -0.28,
                "minus_bottom": -0.33, "upper_height": 0.14, "upper_centre": 0.10, "lower_height": 0.26,
                "lower_centre": -0.15}
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-9), name
    assert result["count"] == 92 and result["symbols"].tolist() == list(range(16, 200, 2))
    assert result["phase"] == pytest.approx(135e-12, abs=1e-16)

    # a waveform of the wrong sign closes both eyes
    inverted = measurements.levels_at_instants(even_instants(T_SYMBOL0), times, -values, np.array(symbols),
                                               T_SYMBOL0, MIDDLE)
    assert inverted["plus_top"] == pytest.approx(-0.17, abs=1e-9)
    assert inverted["upper_height"] < 0 and inverted["lower_height"] < 0


def test_model_is_read_at_the_transistors_phases_on_its_own_launch_times():
    symbols = lane.lane_symbols(200)
    instants = even_instants(T_SYMBOL0)
    times, values = held_waveform(with_memory(symbols), 40e-12, T_SYMBOL0 + DELAY)
    model_times, model_values = held_waveform(with_memory(symbols), 40e-12, DELAY)
    measured = measurements.levels_at_instants(instants, times, values, np.array(symbols), T_SYMBOL0, MIDDLE)
    modelled = measurements.levels_at_instants(instants, model_times, 0.8 * model_values, np.array(symbols),
                                               T_SYMBOL0, MIDDLE, read_first=0.0)
    for name in ["plus_top", "zero_bottom", "minus_bottom", "upper_centre", "lower_height"]:
        assert modelled[name] == pytest.approx(0.8 * measured[name], abs=1e-9), name
    assert modelled["phase"] == measured["phase"]
    assert modelled["symbols"].tolist() == measured["symbols"].tolist()

    # read on the transistors' launch times, the model is sampled 400 ps late
    late = measurements.levels_at_instants(instants[:90], model_times, model_values, np.array(symbols), T_SYMBOL0,
                                           MIDDLE)
    assert late["upper_centre"] != pytest.approx(measured["upper_centre"], abs=1e-3)
    with pytest.raises(BenchError, match="outside the waveform"):
        measurements.levels_at_instants(instants, model_times, model_values, np.array(symbols), T_SYMBOL0, MIDDLE)


def test_levels_refuse_garbled_or_missing_input():
    symbols = np.array(lane.lane_symbols(200))
    times, values = knot_waveform(LEVELS, list(symbols), 40e-12, first=T_SYMBOL0 + DELAY)
    instants = even_instants(T_SYMBOL0)
    with pytest.raises(BenchError, match="garbled"):
        measurements.levels_at_instants(instants, times, values[:-1], symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="garbled"):
        measurements.levels_at_instants(instants, times, np.where(times > 1e-9, np.nan, values), symbols,
                                        T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="garbled"):
        measurements.levels_at_instants(np.append(instants, np.nan), times, values, symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="garbled"):
        measurements.levels_at_instants(["late"] * 100, times, values, symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="only 0"):
        measurements.levels_at_instants([], times, values, symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="other than"):
        measurements.levels_at_instants(instants, times, values, np.where(symbols == 1, 2, symbols), T_SYMBOL0,
                                        MIDDLE)
    with pytest.raises(BenchError, match="three levels"):
        measurements.levels_at_instants(instants, times, values, np.where(symbols == 1, 0, symbols), T_SYMBOL0,
                                        MIDDLE)
    with pytest.raises(BenchError, match="outside the waveform"):
        measurements.levels_at_instants(instants, times[times < 10e-9], values[times < 10e-9], symbols, T_SYMBOL0,
                                        MIDDLE)


def outer_boundaries(symbols, later):
    rising = sum(1 for k in later if (symbols[k - 1], symbols[k]) == (-1, 1))
    falling = sum(1 for k in later if (symbols[k - 1], symbols[k]) == (1, -1))
    return rising, falling


def test_outer_crossings_by_direction():
    symbols = lane.lane_symbols(200)
    times, values = knot_waveform(LEVELS, symbols, 40e-12, first=T_SYMBOL0 + DELAY)
    result = measurements.outer_crossings(times, values, np.array(symbols), T_SYMBOL0, MIDDLE)

    # zero lies 0.3 / 0.5 of the way up a rising ramp and 0.2 / 0.5 of the way down a falling one
    rising, falling = outer_boundaries(symbols, range(16, 200))
    assert (result["rising_count"], result["falling_count"], result["count"]) == (rising, falling, rising + falling)
    assert rising > 5 and falling > 5
    assert result["rising"] == pytest.approx(84e-12, abs=1e-15)
    assert result["falling"] == pytest.approx(76e-12, abs=1e-15)
    assert result["both"] == pytest.approx((84e-12 * rising + 76e-12 * falling) / (rising + falling), abs=1e-15)

    # the model on its own launch times, and one clock's own boundaries
    model_times, model_values = knot_waveform(LEVELS, symbols, 40e-12, first=DELAY + 2e-12)
    model = measurements.outer_crossings(model_times, model_values, np.array(symbols), 0.0, MIDDLE)
    assert model["rising"] == pytest.approx(86e-12, abs=1e-15)
    assert model["falling"] == pytest.approx(78e-12, abs=1e-15)
    even = measurements.outer_crossings(times, values, np.array(symbols), T_SYMBOL0, MIDDLE,
                                        later=np.arange(16, 200, 2))
    assert (even["rising_count"], even["falling_count"]) == outer_boundaries(symbols, range(16, 200, 2))
    assert even["rising"] == pytest.approx(84e-12, abs=1e-15)


def test_outer_crossing_nearest_the_boundary_is_taken():
    # a rising boundary that crosses zero up at 75 ps, down at 85 ps and up again at 96.7 ps, and a plain falling one
    symbols = [-1] * 20 + [1] * 20 + [-1] * 20
    times = np.arange(0, T_SYMBOL0 + 61 * UI, 0.5e-12)
    rising, falling = T_SYMBOL0 + 20 * UI, T_SYMBOL0 + 40 * UI
    knots = np.concatenate([rising + np.array([60e-12, 80e-12, 90e-12, 110e-12]),
                            falling + np.array([60e-12, 100e-12])])
    values = np.interp(times, knots, [-0.3, 0.1, -0.1, 0.2, 0.2, -0.3])
    result = measurements.outer_crossings(times, values, np.array(symbols), T_SYMBOL0, MIDDLE)
    assert (result["rising_count"], result["falling_count"]) == (1, 1)
    assert result["rising"] == pytest.approx(75e-12, abs=1e-15)
    assert result["falling"] == pytest.approx(76e-12, abs=1e-15)
    with pytest.raises(BenchError, match="0 falling"):
        measurements.outer_crossings(times, values, np.array(symbols), T_SYMBOL0, MIDDLE, later=[20])


def test_outer_crossings_refuse_a_boundary_without_a_crossing():
    symbols = lane.lane_symbols(200)
    times, values = knot_waveform(LEVELS, symbols, 40e-12, first=T_SYMBOL0 + DELAY)

    # a waveform of the wrong sign crosses every outer boundary the wrong way
    with pytest.raises(BenchError, match="does not cross zero"):
        measurements.outer_crossings(times, -values, np.array(symbols), T_SYMBOL0, MIDDLE)

    # one +1 after a -1 that the waveform never reaches
    stuck = list(symbols)
    k = next(k for k in range(40, 200) if (symbols[k - 1], symbols[k]) == (-1, 1))
    stuck[k] = -1
    stuck_times, stuck_values = knot_waveform(LEVELS, stuck, 40e-12, first=T_SYMBOL0 + DELAY)
    with pytest.raises(BenchError, match=f"rising boundary into symbol {k} "):
        measurements.outer_crossings(stuck_times, stuck_values, np.array(symbols), T_SYMBOL0, MIDDLE)


def test_outer_crossings_refuse_garbled_or_missing_input():
    symbols = np.array(lane.lane_symbols(200))
    times, values = knot_waveform(LEVELS, list(symbols), 40e-12, first=T_SYMBOL0 + DELAY)
    with pytest.raises(BenchError, match="garbled"):
        measurements.outer_crossings(times[:-1], values, symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="garbled"):
        measurements.outer_crossings(times[::-1], values, symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="garbled"):
        measurements.outer_crossings([], [], symbols, T_SYMBOL0, MIDDLE)
    with pytest.raises(BenchError, match="other than"):
        measurements.outer_crossings(times, values, [], T_SYMBOL0, MIDDLE)
    for later in ([], [0, 20], [20, 200], [20.0, 21.0]):
        with pytest.raises(BenchError, match="indices"):
            measurements.outer_crossings(times, values, symbols, T_SYMBOL0, MIDDLE, later=later)
    zeros = [k for k in range(16, 200) if symbols[k] == 0]
    with pytest.raises(BenchError, match="0 rising and 0 falling"):
        measurements.outer_crossings(times, values, symbols, T_SYMBOL0, MIDDLE, later=zeros)
    with pytest.raises(BenchError, match="outside the waveform"):
        measurements.outer_crossings(times[times < 10e-9], values[times < 10e-9], symbols, T_SYMBOL0, MIDDLE)


def test_clock_levels_give_the_models_errors_with_their_sign():
    symbols = lane.lane_symbols(200)
    instants = even_instants(T_SYMBOL0)
    times, values = knot_waveform(LEVELS, symbols, 40e-12, first=T_SYMBOL0 + DELAY)
    measured = lane.clock_levels(instants, times, values, np.array(symbols), T_SYMBOL0, MIDDLE)

    # the model's 0 level 10 mV high and its transitions 2 ps late
    model_times, model_values = knot_waveform({**LEVELS, 0: 0.02}, symbols, 40e-12, first=DELAY + 2e-12)
    modelled = lane.clock_levels(instants, model_times, model_values, np.array(symbols), T_SYMBOL0, MIDDLE,
                                 read_first=0.0)
    errors = lane.model_errors(measured, modelled)
    expected = {"upper_centre": 0.005, "lower_centre": 0.005, "upper_height": -0.01, "lower_height": 0.01,
                "zero_top": 0.01, "zero_bottom": 0.01, "plus_top": 0.0, "minus_bottom": 0.0,
                "crossing": 2e-12, "crossing_rising": 2e-12, "crossing_falling": 2e-12}
    for kind, value in expected.items():
        assert errors[kind] == pytest.approx(value, abs=1e-12), kind
    assert set(errors) == set(lane.COMPARED)
    counts = (measured["crossings_rising"], measured["crossings_falling"])
    assert counts == outer_boundaries(symbols, range(16, 200, 2))
    with pytest.raises(BenchError, match="lacks crossing"):
        lane.model_errors({key: value for key, value in measured.items() if key != "crossing"}, modelled)


@pytest.mark.parametrize("order", [("ckd", "ckdb"), ("ckdb", "ckd")])
def test_worst_model_error_over_the_clocks_in_both_orders(order):
    by_clock = {"ckd": {"upper_centre": -0.8e-3, "crossing": 0.3e-12},
                "ckdb": {"upper_centre": 0.5e-3, "crossing": -0.9e-12}}
    worst = lane.worst_model_errors({clock: by_clock[clock] for clock in order})
    assert worst == {"upper_centre": -0.8e-3, "crossing": -0.9e-12}


def test_worst_model_error_refuses_missing_clocks_or_kinds():
    with pytest.raises(BenchError, match="no data clock"):
        lane.worst_model_errors({})
    with pytest.raises(BenchError, match="same kinds"):
        lane.worst_model_errors({"ckd": {"upper_centre": 1e-3, "crossing": 0.0}, "ckdb": {"upper_centre": 2e-3}})
    with pytest.raises(BenchError, match="same kinds"):
        lane.worst_model_errors({"ckd": {}, "ckdb": {}})


# interpolator codes

def test_code_excursion_across_the_wrap():
    assert measurements.code_excursion([60, 62, 1, 3, 2], 60) == 7
    assert measurements.code_excursion([2, 0, 62, 59, 63], 2) == -7
    assert measurements.code_excursion([54, 53, 52, 53], 54) == -2
    assert measurements.code_excursion([0, 32], 0) == -32
    assert measurements.code_excursion([13, 7], 10) == 3
    assert measurements.code_excursion([7, 13], 10) == -3


def test_code_excursion_refuses_missing_or_foreign_codes():
    with pytest.raises(BenchError, match="no code"):
        measurements.code_excursion([], 10)
    with pytest.raises(BenchError, match="outside"):
        measurements.code_excursion([10, 64], 10)
    with pytest.raises(BenchError, match="outside"):
        measurements.code_excursion([10, 11], -1)


# clocks, energy and votes

def square_clock(period, count, missing=None, extra=None, step=1e-12):
    times = np.arange(0, period * count, step)
    values = ((times % period) < period / 2).astype(float) * 0.7
    if missing is not None:
        values[(times >= missing * period) & (times < missing * period + period / 2)] = 0.0
    if extra is not None:
        values[(times >= extra) & (times < extra + 20e-12)] = 0.7
    return times, values


def test_clean_clock_has_no_edge_fault():
    times, values = square_clock(250e-12, 20)
    count, faults = measurements.edge_faults(times, values, 0.35, 250e-12, 50e-12)
    assert (count, faults) == (19, 0)


def test_missing_and_extra_edges_are_found():
    times, values = square_clock(250e-12, 20, missing=7)
    assert measurements.edge_faults(times, values, 0.35, 250e-12, 50e-12)[1] > 0
    times, values = square_clock(250e-12, 20, extra=1.3e-9 + 180e-12)
    assert measurements.edge_faults(times, values, 0.35, 250e-12, 50e-12)[1] > 0


def test_energy_of_twelve_milliwatts_is_one_picojoule():
    times = np.linspace(0, 10e-9, 1001)
    assert measurements.energy_per_bit(times, np.full(times.size, 12e-3), 1e-9, 9e-9) == pytest.approx(1e-12, rel=1e-6)
    assert measurements.energy_per_bit(times, np.full(times.size, 24e-3), 1e-9, 9e-9) == pytest.approx(2e-12, rel=1e-6)
    with pytest.raises(BenchError):
        measurements.energy_per_bit(times, np.full(times.size, 12e-3), 5e-9, 11e-9)


def test_edge_bits_follow_the_ctle_sign_after_the_sampling_delay():
    symbols = lane.lane_symbols(300)
    times, values = ramp_waveform({1: 0.1, 0: 0.0, -1: -0.1}, symbols, 30e-12)
    # edge samples a quarter of a UI into each symbol, decided 5 ps after the clock
    instants = 100e-12 + np.arange(20, 280) * UI + 10e-12
    bits = (np.interp(instants + 5e-12, times, values) > 0).astype(int)
    faults, checked, delay = measurements.edge_bit_faults(bits, times, values, instants, 10e-3)
    assert faults == 0 and checked > 100 and delay == pytest.approx(5e-12)
    # bits two boundaries late, as from an unmatched resolving stage
    faults, checked, _ = measurements.edge_bit_faults(bits[:-2], times, values, instants[2:], 10e-3)
    assert faults > checked / 4
    # a bit flipped where the output is far from zero is caught
    flipped = bits.copy()
    flipped[100] ^= 1
    assert measurements.edge_bit_faults(flipped, times, values, instants, 10e-3)[0] == 1


def test_edge_check_refuses_unpaired_input():
    with pytest.raises(BenchError, match="pair up"):
        measurements.edge_bit_faults([1, 0], np.arange(4) * 1e-12, np.zeros(4), [1e-12], 10e-3)
