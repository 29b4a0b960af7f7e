"""Known answers for the slicer's block bench: codes, trim figures, clock-to-q, aperture, kickback and power."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
from lib.common import BenchError  # noqa: E402
from lib.simulation import Corner  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH / "characterise" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slicer = load("slicer_bench")

MV = 1e-3
PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


def fake_corner(folder):
    return Corner("tt", "tt", VDD, VDD, 25, 1.0, 1.0, 1.0, folder / "header.spice", folder / "cells.spice", folder)


# codes and trim figures

def test_codes_hold_both_ends_and_both_sides_of_every_carry():
    codes = slicer.carry_codes()
    assert codes == sorted(set(codes))
    assert {0, 1, 126, 127} <= set(codes)
    for segment in (0, 32, 64, 96):
        for below in (1, 3, 7, 15):
            assert {segment + below, segment + below + 1} <= set(codes)
    assert {31, 32, 63, 64, 95, 96} <= set(codes)
    assert len(codes) == 41


def linear_offsets(codes, step_mv=1.3, middle_mv=8.0):
    return [(middle_mv + step_mv * (code - 64)) * MV for code in codes]


def test_trim_figures_of_a_straight_trim():
    codes = slicer.carry_codes()
    figures = slicer.trim_figures(codes, linear_offsets(codes))
    assert figures["offset_code0_mv"] == pytest.approx(8.0 - 1.3 * 64)
    assert figures["offset_code64_mv"] == pytest.approx(8.0)
    assert figures["offset_code127_mv"] == pytest.approx(8.0 + 1.3 * 63)
    assert figures["trim_range_below_mv"] == pytest.approx(-1.3 * 64)
    assert figures["trim_range_above_mv"] == pytest.approx(1.3 * 63)
    assert figures["trim_step_mean_mv"] == pytest.approx(1.3)
    assert figures["trim_step_max_mv"] == pytest.approx(1.3)
    assert figures["trim_monotonic"] == 1


@pytest.mark.parametrize("first, second", [(15, 95), (95, 15)])
def test_largest_step_is_found_in_either_order(first, second):
    codes = slicer.carry_codes()
    offsets = np.array(linear_offsets(codes))
    codes_array = np.array(codes)
    offsets[codes_array > first] += 3.0 * MV
    offsets[codes_array > second] += 1.0 * MV
    figures = slicer.trim_figures(codes, offsets)
    assert figures["trim_step_max_mv"] == pytest.approx(1.3 + 3.0)
    assert figures["trim_step_max_code"] == first
    assert figures["trim_monotonic"] == 1


def test_a_falling_step_is_not_monotonic():
    codes = slicer.carry_codes()
    offsets = np.array(linear_offsets(codes))
    offsets[np.array(codes) > 63] -= 2.0 * MV
    figures = slicer.trim_figures(codes, offsets)
    assert figures["trim_step_min_mv"] == pytest.approx(1.3 - 2.0)
    assert figures["trim_monotonic"] == 0


def test_a_fall_between_measured_codes_is_not_monotonic():
    codes = [0, 1, 40, 64, 127]
    offsets = np.array([-80.0, -78.7, -81.0, 8.0, 90.0]) * MV
    assert slicer.trim_figures(codes, offsets)["trim_monotonic"] == 0


def test_trim_figures_refuse_missing_or_garbled_offsets():
    codes = slicer.carry_codes()
    offsets = linear_offsets(codes)
    without = [code for code in codes if code != 64]
    with pytest.raises(BenchError, match="must be measured"):
        slicer.trim_figures(without, linear_offsets(without))
    with pytest.raises(BenchError, match="do not pair up"):
        slicer.trim_figures(codes, offsets[:-1])
    with pytest.raises(BenchError, match="do not pair up"):
        slicer.trim_figures(codes, [np.nan] + offsets[1:])
    with pytest.raises(BenchError, match="must rise"):
        slicer.trim_figures(codes[::-1], offsets[::-1])
    with pytest.raises(BenchError, match="adjacent"):
        slicer.trim_figures([0, 64, 127], [-80 * MV, 8 * MV, 90 * MV])


# clock-to-q

def clocked_outputs(delays_up, delays_down, cycles=8, step=0.5 * PS):
    """Clock rising at 125 ps + k * 250 ps (20 ps edges), q toggling every cycle from 0, and qb its complement
    a few ps later. q rises after delays_up[k % 2] and falls after delays_down[k % 2]."""
    times = np.arange(0, cycles * PERIOD, step)
    phase = (times - PERIOD / 2) % PERIOD
    clock = np.clip(phase / (20 * PS), 0, 1) - np.clip((phase - PERIOD / 2) / (20 * PS), 0, 1)
    clock = np.where(times < PERIOD / 2, 0.0, clock) * VDD
    q = np.zeros_like(times)
    qb = np.full_like(times, VDD)
    wanted = np.arange(cycles) % 2
    level = 0.0
    for cycle in range(cycles):
        edge = cycle * PERIOD + PERIOD / 2 + 10 * PS
        target = VDD * wanted[cycle]
        if target != level:
            delay = (delays_up if target else delays_down)[cycle // 2 % 2]
            ramp = np.clip((times - (edge + delay)) / (6 * PS) + 0.5, 0, 1)
            after = times >= edge
            q[after] = level + (target - level) * ramp[after]
            ramp_b = np.clip((times - (edge + delay + 3 * PS)) / (6 * PS) + 0.5, 0, 1)
            qb[after] = (VDD - level) + (level - target) * ramp_b[after]
            level = target
    return times, clock, q, qb, wanted


def test_clock_to_q_of_a_known_delay():
    times, clock, q, qb, wanted = clocked_outputs((30 * PS, 30 * PS), (20 * PS, 20 * PS))
    # qb follows q by 3 ps, so the worst is qb's fall after q's rise
    assert slicer.clock_to_q(times, clock, q, qb, VDD, wanted, range(2, 8)) == pytest.approx(33 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_clock_to_q_takes_the_slowest_edge_in_either_order(order):
    times, clock, q, qb, wanted = clocked_outputs((30 * PS, 44 * PS)[::order], (20 * PS, 20 * PS))
    assert slicer.clock_to_q(times, clock, q, qb, VDD, wanted, range(2, 8)) == pytest.approx(47 * PS, abs=0.2 * PS)


def test_clock_to_q_refuses_a_wrong_or_missing_decision():
    times, clock, q, qb, wanted = clocked_outputs((30 * PS, 30 * PS), (20 * PS, 20 * PS))
    with pytest.raises(BenchError, match="wrong way"):
        slicer.clock_to_q(times, clock, q, qb, VDD, 1 - wanted, range(2, 8))
    stuck = q.copy()
    stuck[times > 5 * PERIOD] = stuck[np.searchsorted(times, 5 * PERIOD)]
    with pytest.raises(BenchError, match="did not switch"):
        slicer.clock_to_q(times, clock, stuck, qb, VDD, wanted, range(2, 8))
    with pytest.raises(BenchError, match="change at every edge tested"):
        slicer.clock_to_q(times, clock, q, qb, VDD, np.zeros_like(wanted), range(2, 8))
    with pytest.raises(BenchError, match="garbled"):
        slicer.clock_to_q(times, clock, np.where(times > PERIOD, np.nan, q), qb, VDD, wanted, range(2, 8))
    with pytest.raises(BenchError, match="clock edges"):
        slicer.clock_to_q(times, clock, q, qb, VDD, np.arange(20) % 2, range(2, 20))


# clock-to-q patterns

@pytest.mark.parametrize("side, tested, level", [(0, 1, 13.1 * MV), (1, 3, 15.9 * MV)])
def test_forced_patterns_test_one_side_with_the_other_held(side, tested, level):
    inputs, wanted, tests = slicer.timing_pattern(13.0 * MV, 16.0 * MV, 14.5 * MV, 0.1 * MV, side)
    assert len(inputs) == slicer.TIMING_CYCLES and list(wanted[:4]) == [0, 1, 1, 0]
    assert tests and all(cycle % 4 == tested and cycle >= slicer.TIMING_WARMUP for cycle in tests)
    assert all(inputs[cycle] == pytest.approx(level) for cycle in tests)
    held = 3 if side == 0 else 1
    assert inputs[held] == pytest.approx(14.5 * MV + (slicer.HOLD if side else -slicer.HOLD))


def test_toggling_pattern_starts_from_a_forced_zero():
    inputs, wanted, tests = slicer.timing_pattern(13.0 * MV, 16.0 * MV, 14.5 * MV, 10 * MV, None)
    assert inputs[:3] == pytest.approx([-4.0 * MV, 23.0 * MV, 6.0 * MV])
    assert list(wanted[:4]) == [0, 1, 0, 1] and tests[0] == slicer.TIMING_WARMUP


def search_waves(trips, sides, tests, step=1 * PS):
    """Waveforms of a search deck whose slicers trip at `trips` (volts) on the side each maps to in `sides`,
    the other test of each group held at that side's decision."""
    steps = slicer.tables.SLICER_STEPS[:tests]
    cycles = 4 * tests
    times = np.arange(0, (cycles + 1) * PERIOD, step)
    edges = np.arange(cycles) * PERIOD + PERIOD / 2 + 10 * PS
    cycle_of = np.clip(np.floor((times - edges[0]) / PERIOD).astype(int), 0, cycles - 1)
    waves = {"time": times}
    for index, (trip, side) in enumerate(zip(trips, sides.values())):
        decisions, value, search = [], 0.0, np.zeros_like(times)
        for cycle in range(cycles):
            kind = cycle % 4
            if kind == (1 if side == 0 else 3):
                decision = int(value > trip)
                value += -steps[cycle // 4] if decision else steps[cycle // 4]
                search[times >= edges[cycle] + 115 * PS] = value
            else:
                decision = {0: 0, 2: 1}.get(kind, side)
            decisions.append(decision)
        levels = np.array(decisions)[cycle_of] * VDD
        levels[times < edges[0]] = 0.0
        waves[f"q{index}"], waves[f"qb{index}"] = levels, VDD - levels
        waves[f"search{index}_{side}"] = search
    return waves


def test_one_sided_search_finds_each_trip():
    sides = {0: 0, 1: 1}
    tests = len(slicer.tables.SLICER_STEPS)
    trips = slicer.side_trips(search_waves([3.7 * MV, -12.2 * MV], sides, tests), np.zeros(6), VDD, tests, sides)
    assert trips[0] == pytest.approx(3.7 * MV, abs=0.04 * MV)
    assert trips[1] == pytest.approx(-12.2 * MV, abs=0.04 * MV)


def test_one_sided_search_refuses_another_history_or_a_short_run():
    tests = len(slicer.tables.SLICER_STEPS)
    waves = search_waves([3.7 * MV, -12.2 * MV], {0: 0, 1: 1}, tests)
    waves["search0_1"], waves["search1_0"] = waves["search0_0"], waves["search1_1"]
    with pytest.raises(BenchError, match="held test did not give a 1"):
        slicer.side_trips(waves, np.zeros(6), VDD, tests, {0: 1})
    forced = search_waves([3.7 * MV], {0: 0}, tests)
    forced["q0"][(forced["time"] > 2.5 * PERIOD) & (forced["time"] < 3.5 * PERIOD)] = 0.0
    forced["qb0"] = VDD - forced["q0"]
    with pytest.raises(BenchError, match="forcing cycle"):
        slicer.side_trips(forced, np.zeros(6), VDD, tests, {0: 0})
    short = {name: wave[:wave.size // 2] for name, wave in search_waves([3.7 * MV], {0: 0}, tests).items()}
    with pytest.raises(BenchError, match="end before"):
        slicer.side_trips(short, np.zeros(6), VDD, tests, {0: 0})


# aperture

def ramp_balances(shifts, start, width, early=-2 * MV, step=20 * MV):
    return early + step * np.clip((shifts - start) / width, 0, 1)


def test_aperture_of_a_straight_ramp():
    shifts = np.arange(-12, 16) * PS
    balances = ramp_balances(shifts, -2 * PS, 5 * PS)
    low, centre, high = slicer.aperture_window(shifts, balances, -2 * MV, 18 * MV, 20 * MV)
    assert (low, centre, high) == pytest.approx((-1.5 * PS, 0.5 * PS, 2.5 * PS), abs=1e-15)


def test_aperture_of_an_error_function_window():
    from math import erf, sqrt
    sigma = 2 * PS
    shifts = np.arange(-12, 16, 0.25) * PS
    balances = [-2 * MV + 20 * MV * 0.5 * (1 + erf((shift - 1 * PS) / (sigma * sqrt(2)))) for shift in shifts]
    low, centre, high = slicer.aperture_window(shifts, balances, -2 * MV, 18 * MV, 20 * MV)
    assert high - low == pytest.approx(2 * 1.2816 * sigma, rel=0.02)
    assert centre == pytest.approx(1 * PS, abs=0.05 * PS)


def test_aperture_refuses_swapped_or_short_outer_balances():
    shifts = np.arange(-12, 16) * PS
    balances = ramp_balances(shifts, -2 * PS, 5 * PS)
    with pytest.raises(BenchError, match="outer balances"):
        slicer.aperture_window(shifts, balances[::-1], 18 * MV, -2 * MV, 20 * MV)
    with pytest.raises(BenchError, match="outer balances"):
        slicer.aperture_window(shifts, balances, -2 * MV, 8 * MV, 20 * MV)


def test_aperture_refuses_a_window_outside_the_shifts():
    shifts = np.arange(-12, 16) * PS
    with pytest.raises(BenchError, match="window lies outside"):
        slicer.aperture_window(shifts, ramp_balances(shifts, 12 * PS, 5 * PS), -2 * MV, 18 * MV, 20 * MV)
    with pytest.raises(BenchError, match="window lies outside"):
        slicer.aperture_window(shifts, ramp_balances(shifts, -15 * PS, 5 * PS), -2 * MV, 18 * MV, 20 * MV)


def test_aperture_refuses_garbled_balances():
    shifts = np.arange(-12, 16) * PS
    balances = ramp_balances(shifts, -2 * PS, 5 * PS)
    with pytest.raises(BenchError, match="pair up"):
        slicer.aperture_window(shifts, balances[:-1], -2 * MV, 18 * MV, 20 * MV)
    with pytest.raises(BenchError, match="must rise"):
        slicer.aperture_window(shifts[::-1], balances, -2 * MV, 18 * MV, 20 * MV)
    balances[4] = np.nan
    with pytest.raises(BenchError, match="pair up"):
        slicer.aperture_window(shifts, balances, -2 * MV, 18 * MV, 20 * MV)


# kickback

def kicked(kicks, base=1.5 * MV, tau=10 * PS, cycles=8, step=0.5 * PS):
    """A differential output at `base` with a kick at each rising edge (125 ps + k * 250 ps) decaying with tau;
    the kick of cycle k is kicks[k % len(kicks)]."""
    times = np.arange(0, cycles * PERIOD, step)
    values = np.full_like(times, base)
    edges = np.arange(cycles) * PERIOD + PERIOD / 2
    for cycle, edge in enumerate(edges):
        after = times >= edge
        values[after] += kicks[cycle % len(kicks)] * np.exp(-(times[after] - edge) / tau)
    return times, values, edges


def test_kickback_of_a_known_kick():
    times, values, edges = kicked([-3 * MV])
    peak, following, worst = slicer.kickback(times, values, edges, 2 * PERIOD, [62.5 * PS, 125 * PS])
    assert peak == pytest.approx(-3 * MV, rel=1e-3)
    assert following == pytest.approx(-3 * MV * np.exp(-6.25), rel=0.01)
    assert worst == pytest.approx(following)


@pytest.mark.parametrize("kicks", [[-3 * MV, 3.5 * MV], [3.5 * MV, -3 * MV]])
def test_kickback_takes_the_largest_kick_in_either_order(kicks):
    times, values, edges = kicked(kicks, tau=40 * PS)
    peak, following, worst = slicer.kickback(times, values, edges, 2 * PERIOD, [62.5 * PS, 20 * PS])
    assert peak == pytest.approx(3.5 * MV, rel=0.02)
    assert following == pytest.approx(3.5 * MV * np.exp(-62.5 / 40), rel=0.02)
    assert worst == pytest.approx(3.5 * MV * np.exp(-0.5), rel=0.02)


def test_kickback_refuses_a_garbled_or_short_run():
    times, values, edges = kicked([-3 * MV])
    with pytest.raises(BenchError, match="garbled"):
        slicer.kickback(times, np.where(times > PERIOD, np.nan, values), edges, 2 * PERIOD, [62.5 * PS])
    with pytest.raises(BenchError, match="garbled"):
        slicer.kickback(times, values[:-3], edges, 2 * PERIOD, [62.5 * PS])
    with pytest.raises(BenchError, match="no clock edge"):
        slicer.kickback(times, values, edges, 8 * PERIOD, [62.5 * PS])


# power

def test_power_of_a_known_current():
    times = np.arange(0, 10 * PERIOD, 1 * PS)
    current = -25e-6 - 20e-6 * np.sin(2 * np.pi * times / PERIOD)
    assert slicer.supply_power(times, current, VDD, 2 * PERIOD, 9 * PERIOD) == pytest.approx(
        25e-6 * VDD, rel=0.01)


def test_power_refuses_a_supply_that_takes_power_or_a_garbled_current():
    times = np.arange(0, 10 * PERIOD, 1 * PS)
    with pytest.raises(BenchError, match="not a positive power"):
        slicer.supply_power(times, np.full_like(times, 25e-6), VDD, 2 * PERIOD, 9 * PERIOD)
    with pytest.raises(BenchError, match="garbled"):
        slicer.supply_power(times, np.full_like(times, np.nan), VDD, 2 * PERIOD, 9 * PERIOD)
    with pytest.raises(BenchError, match="outside"):
        slicer.supply_power(times, np.full_like(times, -25e-6), VDD, 2 * PERIOD, 12 * PERIOD)


# decks

def test_search_deck_drives_each_slicer_through_its_term_and_fails_without_a_waveform(tmp_path, monkeypatch):
    bodies = []
    monkeypatch.setattr(slicer, "run_ngspice", lambda corner, name, body: bodies.append(body))
    terms = [f"0.01 * v(step{index})" for index in range(6)]
    with pytest.raises(BenchError, match="no waveform file"):
        slicer.search(fake_corner(tmp_path), "probe", 0.5, [0, 1, 2, 3, 4, 127], [0.0] * 6, terms=terms,
                      sources=["Vstep0 step0 0 1"])
    body = bodies[0]
    assert "Vstep0 step0 0 1" in body
    for index in range(6):
        line = next(line for line in body.splitlines() if line.startswith(f"Bin{index} "))
        assert line.endswith(f"+ 0.01 * v(step{index})")
        assert f"Croute_q{index} q{index} 0 {{0.2f*10*wire*cfac}}" in body
    assert "Vtrim5_6 trim5_6 0 0.7" in body and "Vtrim0_6 trim0_6 0 0" in body


def test_search_deck_refuses_a_wrong_count_or_code(tmp_path):
    with pytest.raises(BenchError, match="6 codes"):
        slicer.search(fake_corner(tmp_path), "probe", 0.5, [0, 1, 2], [0.0] * 3)
    with pytest.raises(BenchError, match="codes in 0 to 127"):
        slicer.search(fake_corner(tmp_path), "probe", 0.5, [0, 1, 2, 3, 4, 128], [0.0] * 6)


def test_bench_writes_its_figures_or_fails_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(slicer.hand_corner, "corner_at", lambda name, folder, wire: fake_corner(folder))
    monkeypatch.setattr(slicer, "measure", lambda corner: {"power_uw": 17.6, "aperture_ps": 4.9})
    assert slicer.main([str(tmp_path), "--corner", "ss_hot", "--wire", "2"]) == 0
    lines = (tmp_path / "figures.txt").read_text().splitlines()
    assert lines[:2] == ["power_uw = 17.6", "aperture_ps = 4.9"] and lines[2].startswith("cpu_seconds = ")
    assert capsys.readouterr().out.splitlines() == lines

    def broken(corner):
        raise BenchError("the aperture search never crossed")
    monkeypatch.setattr(slicer, "measure", broken)
    assert slicer.main([str(tmp_path), "--corner", "ss_hot", "--wire", "2"]) == 1
    captured = capsys.readouterr()
    assert not (tmp_path / "figures.txt").exists()
    assert captured.out == "" and len(captured.err.splitlines()) == 1


@pytest.mark.parametrize("values, expected", [([2.0, -3.0, 1.0], -3.0), ([-3.0, 2.0], -3.0), ([3.0, -2.0], 3.0),
                                              ([-2.0, 3.0], 3.0)])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert slicer.largest(values) == expected


def test_largest_refuses_nothing_or_a_garbled_value():
    with pytest.raises(BenchError, match="no values"):
        slicer.largest([])
    with pytest.raises(BenchError, match="no values"):
        slicer.largest([1.0, np.nan])


def test_aperture_sets_each_balance_against_its_own_decks_outer_balances():
    shifts = np.arange(-8, 16) * PS
    drift = np.repeat([0.0, 0.3, -0.2, 0.1, 0.25, -0.3], 4) * MV
    balances = ramp_balances(shifts, -2 * PS, 5 * PS) + drift
    low, centre, high = slicer.aperture_window(shifts, balances, -2 * MV + drift, 18 * MV + drift, 20 * MV)
    assert (low, centre, high) == pytest.approx((-1.5 * PS, 0.5 * PS, 2.5 * PS), abs=1e-15)
    late = 18 * MV + drift
    late[7] = 8 * MV
    with pytest.raises(BenchError, match="outer balances"):
        slicer.aperture_window(shifts, balances, -2 * MV + drift, late, 20 * MV)


def test_code_decks_keep_every_single_step_in_one_deck():
    codes = slicer.carry_codes()
    decks = slicer.code_decks(codes)
    assert sorted(code for deck in decks for code in deck) == codes
    assert all(len(deck) <= slicer.SLICERS for deck in decks)
    home = {code: index for index, deck in enumerate(decks) for code in deck}
    assert all(home[code] == home[code + 1] for code in codes if code + 1 in home)
    with pytest.raises(BenchError, match="does not fit"):
        slicer.code_decks(range(10, 17))
