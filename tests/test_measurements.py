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
from lib.lane_constants import UI  # noqa: E402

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
    # s0 = +1 (11), s1 = 0 (upper 0, lower 1), s2 = -1 (00), s3 = invalid upper without lower (10) -> 0
    bits = 0b11 | (0b10 << 2) | (0b00 << 4) | (0b01 << 6) | (0b0101 << 8)
    symbols, edges, _ = measurements.decode_cycles([(0.0, bits)])
    assert symbols.tolist() == [1, 0, -1, 0]
    assert edges.tolist() == [1, 0, 1, 0]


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


def test_all_minus_one_decisions_give_errors():
    sent = lane.lane_symbols(300)
    decided = np.full(200, -1)
    lag, _ = measurements.align_by_correlation(decided, sent, 40)
    errors, checked = measurements.count_symbol_errors(decided, sent, lag, 0)
    assert checked > 150 and errors > checked / 2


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
