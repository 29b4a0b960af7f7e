"""Known answers for the processing behind the lane model's tables."""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.lane_constants import CODES, WCK_PERIOD  # noqa: E402
from lib.simulation import Corner  # noqa: E402
from parts import sources  # noqa: E402


def fake_corner(tmp_path):
    return Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# vref time constant

def exponential_step(tau, start=20e-9, before=0.49, after=0.56, stop=300e-9, step=0.25e-9):
    times = np.arange(0, stop + step / 2, step)
    values = np.where(times < start, before, after + (before - after) * np.exp(-(times - start) / tau))
    return times, values


@pytest.mark.parametrize("before, after", [(0.49, 0.56), (0.56, 0.49)])
def test_time_constant_of_a_step_either_way(before, after):
    times, values = exponential_step(10e-9, before=before, after=after)
    assert tables.time_constant(times, values, 20e-9, 300e-9) == pytest.approx(10e-9, rel=0.01)


def test_time_constant_ignores_the_code_edge_feedthrough():
    times, values = exponential_step(7e-9)
    glitch = (times >= 20e-9) & (times < 21e-9)
    values[glitch] -= 0.05
    assert tables.time_constant(times, values, 20e-9, 300e-9) == pytest.approx(7e-9, rel=0.01)


def test_time_constant_refuses_a_step_that_has_not_settled():
    times, values = exponential_step(100e-9)
    with pytest.raises(BenchError, match="settled"):
        tables.time_constant(times, values, 20e-9, 60e-9)
    with pytest.raises(BenchError, match="outside"):
        tables.time_constant(times, values, 20e-9, 400e-9)
    with pytest.raises(BenchError, match="too small"):
        tables.time_constant(times, np.full(times.size, 0.5), 20e-9, 300e-9)


# references at operating points

def ramp_vref(step=1.1e-3):
    return 0.504 + step * np.arange(CODES)


@pytest.mark.parametrize("level, code", [(0.5384, 31), (0.504 + 30.49 * 1.1e-3, 30), (0.504 + 30.51 * 1.1e-3, 31),
                                         (0.504 - 0.9e-3, 0), (0.504 + 63.9 * 1.1e-3, 63)])
def test_nearest_vref_code_of_a_known_table(level, code):
    assert tables.nearest_vref_code(ramp_vref(), level) == code


def test_nearest_vref_code_takes_the_lower_code_on_a_tie():
    assert tables.nearest_vref_code(0.5 + np.arange(CODES) / 1024, 0.5 + 10.5 / 1024) == 10
    vref = ramp_vref()
    assert tables.nearest_vref_code(vref, (vref[40] + vref[41]) / 2) == 40
    assert tables.nearest_vref_code(vref, (vref[40] + vref[41]) / 2 + 1e-9) == 41


def test_nearest_vref_code_refuses_a_level_out_of_reach_or_a_garbled_table():
    vref = ramp_vref()
    for level in [vref[0] - 1.2e-3, vref[-1] + 1.2e-3, float("nan")]:
        with pytest.raises(BenchError, match="mid level"):
            tables.nearest_vref_code(vref, level)
    swapped = vref.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    for table in [vref[:-1], np.where(np.arange(CODES) == 7, np.nan, vref), swapped]:
        with pytest.raises(BenchError, match="vref table"):
            tables.nearest_vref_code(table, 0.5384)


def test_printed_rows_are_read_strictly():
    text = ("Note: Starting dynamic gmin stepping\nREFERENCES 0 9 0.504599 0.121654 0.000457777\nREFERENCESX 1\n"
            "REFERENCES 1 9 0.50571 0.12178 0.000458966\n")
    assert tables.printed_rows(text, "REFERENCES", 5) == [[0, 9, 0.504599, 0.121654, 0.000457777],
                                                          [1, 9, 0.50571, 0.12178, 0.000458966]]
    assert tables.printed_rows(text, "PAD_LEVEL", 1) == []
    for line, message in [("REFERENCES 2 9 0.5x 0.12 0.0004", "cannot be read"),
                          ("REFERENCES 2 9 0.5 0.12", "5 numbers"), ("REFERENCES 2 9 nan 0.12 0.0004", "5 numbers")]:
        with pytest.raises(BenchError, match=message):
            tables.printed_rows(text + line + "\n", "REFERENCES", 5)


def reference_levels(code, scale):
    """vref, vthp - vthn and supply power of a made-up front end, each depending on the bits it should."""
    return (0.504 + 1.1e-3 * code + 0.2e-3 * np.sin(code), 0.0757 + 5.45e-3 * scale + 0.3e-3 * (code - 19),
            0.46e-3 + 1.2e-6 * code)


def replay_sweep(folder, body, levels=reference_levels, vdd=0.7):
    """Write the points that a sweep deck would: every echo gives the levels at the register bits that the deck's
    sources and alters have set by then."""
    bits = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"V(vref_code|scale)\d", words[0]):
            bits[words[0]] = float(words[3]) > vdd / 2
        elif words[:1] == ["alter"]:
            bits[words[1]] = float(words[-1]) > vdd / 2
        elif words[:2] == ["echo", "REFERENCES"]:
            code = sum(1 << bit for bit in range(6) if bits[f"Vvref_code{bit}"])
            scale = sum(1 << bit for bit in range(4) if bits[f"Vscale{bit}"])
            values = " ".join(f"{value:.6g}" for value in levels(code, scale))
            with open(folder / words[-1], "a") as points:
                points.write(f"REFERENCES {words[2]} {words[3]} {values}\n")


def test_reference_sweep_alters_the_bits_of_every_setting(tmp_path, monkeypatch):
    bodies = {}

    def fake_run(corner, name, body, **options):
        bodies[name] = body
        replay_sweep(tmp_path, body)
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    corner = fake_corner(tmp_path)
    settings = [(code, 9) for code in range(CODES)] + [(31, scale) for scale in range(16)] + [(0, 15), (63, 0)]
    vref, thresholds = tables.reference_sweep(corner, "sweep", 0.5384, settings)
    expected = np.array([reference_levels(code, scale) for code, scale in settings])
    assert vref == pytest.approx(expected[:, 0], abs=1e-6)
    assert thresholds == pytest.approx(expected[:, 1], abs=1e-6)
    body = bodies["sweep"]
    assert body.count("\nop\n") == len(settings) and "Vpad pad 0 0.5384" in body and "Xslicer" not in body
    assert "alter Vvref_code5 dc = 0.7" in body and "alter Vvref_code0 dc = 0" in body


def test_reference_sweep_refuses_a_lost_garbled_or_stale_point(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    settings = [(code, 9) for code in range(CODES)]

    def running(levels=reference_levels, keep=lambda line: True):
        def fake_run(corner, name, body, **options):
            replay_sweep(tmp_path, "\n".join(line for line in body.splitlines() if keep(line)), levels)
            return "ANALYSIS_END"
        return fake_run

    monkeypatch.setattr(tables, "run_ngspice", running(keep=lambda line: "REFERENCES 40 " not in line))
    with pytest.raises(BenchError, match="63 points, not its 64 settings"):
        tables.reference_sweep(corner, "sweep", 0.5384, settings)

    def megaamps(code, scale):
        vref, threshold, power = reference_levels(code, scale)
        return vref, threshold, 4e5 if code == 17 else power

    monkeypatch.setattr(tables, "run_ngspice", running(megaamps))
    with pytest.raises(BenchError, match="vref code 17, scale 9 draws"):
        tables.reference_sweep(corner, "sweep", 0.5384, settings)
    monkeypatch.setattr(tables, "run_ngspice", running(keep=lambda line: "REFERENCES" not in line))
    (tmp_path / "sweep.txt").write_text("REFERENCES 0 9 0.5 0.1 0.0005\n")
    with pytest.raises(BenchError, match="wrote no points"):
        tables.reference_sweep(corner, "sweep", 0.5384, [(0, 9)])
    with pytest.raises(BenchError, match="reference settings"):
        tables.reference_sweep(corner, "sweep", 0.5384, [(64, 9)])


def vref_step(tau, stop, before=0.5738, after=0.5046, step=0.25e-9):
    times = np.append(np.arange(0, stop, step), stop)
    values = np.where(times < tables.JUMP_START, before,
                      after + (before - after) * np.exp(-(times - tables.JUMP_START) / tau))
    return "time v(vref)\n" + "".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values))


def test_references_take_the_scales_at_the_code_nearest_the_pad(tmp_path, monkeypatch):
    bodies = {}

    def fake_run(corner, name, body, **options):
        bodies[name] = body
        if name == "vref_tau":
            (tmp_path / "vref_tau.txt").write_text(vref_step(10.08e-9, tables.JUMP_START + tables.JUMP_WINDOW))
        else:
            replay_sweep(tmp_path, body)
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    vref, code, thresholds, tau = tables.measure_references(fake_corner(tmp_path), 0.5384)
    assert code == 31
    assert vref == pytest.approx([reference_levels(code, 9)[0] for code in range(CODES)], abs=1e-6)
    assert thresholds == pytest.approx([reference_levels(31, scale)[1] for scale in range(16)], abs=1e-6)
    assert tau == pytest.approx(10.08e-9, rel=0.005)
    assert sorted(bodies) == ["references_scale", "references_vref", "vref_tau"]
    assert all("Vpad pad 0 0.5384" in body for body in bodies.values())


def test_vref_time_constant_needs_a_settled_step(tmp_path, monkeypatch):
    def fake_run(corner, name, body, **options):
        (tmp_path / "vref_tau.txt").write_text(vref_step(40e-9, tables.JUMP_START + tables.JUMP_WINDOW))
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    with pytest.raises(BenchError, match="settled"):
        tables.measure_vref_tau(fake_corner(tmp_path), 0.5384)


def test_pad_level_comes_from_driver_channel_and_termination(tmp_path, monkeypatch):
    bodies = {}

    def writing(text):
        def fake_run(corner, name, body, **options):
            bodies[name] = body
            if text is not None:
                (tmp_path / "pad_level.txt").write_text(text)
            return "ANALYSIS_END"
        return fake_run

    corner = fake_corner(tmp_path)
    monkeypatch.setattr(tables, "run_ngspice", writing("PAD_LEVEL 0.538437\n"))
    assert tables.measure_pad_level(corner) == pytest.approx(0.538437)
    body = bodies["pad_level"]
    assert sources.driver_spice([0], 0.0, "drive") in body and "bench/parts/channel.sp" in body
    assert "Xchannel drive pad channel" in body and "Xpad pad avddq 0 pad" in body and "Xctle pad vref" in body
    assert "Vpad" not in body and "Xslicer" not in body
    for text, message in [(None, "wrote no points"), ("PAD_LEVEL 0.5384\nPAD_LEVEL 0.5384\n", "2 pad levels"),
                          ("PAD_LEVEL 0.71\n", "lies outside"), ("PAD_LEVEL 0.34\n", "lies outside"),
                          ("PAD_LEVEL 0.53x\n", "cannot be read")]:
        monkeypatch.setattr(tables, "run_ngspice", writing(text))
        with pytest.raises(BenchError, match=message):
            tables.measure_pad_level(corner)


def test_zero_threshold_is_taken_at_the_given_code_and_pad(tmp_path, monkeypatch):
    bodies = {}

    def fake_run(corner, name, body, **options):
        bodies[name] = body
        (tmp_path / f"{name}.txt").write_text("time v(vthp) v(vthn)\n0 0.4561 0.4520\n5e-12 0.4561 0.4520\n"
                                              "1e-11 0.4561 0.4520\n")
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    assert tables.measure_zero_threshold(fake_corner(tmp_path), 31, 0.538437) == pytest.approx(4.1e-3)
    lines = bodies["zero_threshold"].splitlines()
    assert "Vpad pad 0 0.538437" in lines and "Vzero zero 0 0.7" in lines
    assert [line for line in lines if line.startswith("Vvref_code")] == [
        f"Vvref_code{bit} vref_code{bit} 0 {0.7 if (31 >> bit) & 1 else 0}" for bit in range(6)]


# CTLE slope

# interpolator phases

def clock_wave(times, rises, high=100e-12, edge=16e-12, vdd=0.7):
    """Trapezoid pulses whose rising mid-rail crossings are at `rises`, high for `high`."""
    values = np.zeros(times.size)
    for rise in rises:
        up = np.clip((times - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((times - (rise + high - edge / 2)) / edge, 0, 1)
        values = np.maximum(values, up - down)
    return values * vdd


def synthetic_sweep(phases, wck_edge=60.7e-12, first_hold=2e-9, hold=0.75e-9):
    """Waveforms of a sweep whose columns sit at `phases[k]` (one row of four a code) after each wck0 edge."""
    count = len(phases)
    starts = [0.0] + [first_hold + hold * (index - 1) for index in range(1, count)]
    stop = starts[-1] + hold
    times = np.arange(0, stop, 0.5e-12)
    wck = wck_edge + WCK_PERIOD * np.arange(-1, int(stop / WCK_PERIOD) + 2)
    waves = {"time": times, "wck0": clock_wave(times, wck, high=WCK_PERIOD / 2)}
    ends = starts[1:] + [stop]
    for column, name in enumerate(tables.PI_COLUMNS):
        rises = []
        for index, (start, end) in enumerate(zip(starts, ends)):
            rises += [edge + phases[index][column] for edge in wck if start <= edge + phases[index][column] < end]
        waves[name] = clock_wave(times, rises)
    return waves, starts, stop


def test_pi_phases_are_rising_crossings_after_the_wck0_edge():
    phases = [[106.7e-12, 229.4e-12, 169.0e-12, 41.6e-12], [109.6e-12, 232.4e-12, 172.0e-12, 44.7e-12],
              [112.9e-12, 235.7e-12, 175.5e-12, 48.2e-12]]
    waves, starts, stop = synthetic_sweep(phases)
    rows, edge = tables.pi_phases(waves, [0, 1, 2], starts, stop, 0.35)
    assert edge == pytest.approx(60.7e-12, abs=0.01e-12)
    for row, expected in zip(rows, phases):
        assert row[1:] == pytest.approx(expected, abs=0.01e-12)


def test_pi_phases_refuse_a_clock_that_does_not_settle():
    phases = [[100e-12, 225e-12, 162e-12, 37e-12], [104e-12, 229e-12, 166e-12, 41e-12]]
    waves, starts, stop = synthetic_sweep(phases)
    late = waves["time"] > stop - 300e-12
    waves["ckd"][late] = np.roll(waves["ckd"], 6)[late]
    with pytest.raises(BenchError, match="not settled"):
        tables.pi_phases(waves, [0, 1], starts, stop, 0.35)


def test_pi_phases_skip_the_edges_right_after_a_sel_change():
    phases = [[106.7e-12, 229.4e-12, 169.0e-12, 41.6e-12], [110.6e-12, 233.4e-12, 173.0e-12, 45.7e-12]]
    waves, starts, stop = synthetic_sweep(phases, first_hold=tables.PI_FIRST_HOLD, hold=tables.PI_HOLD)
    early = (waves["time"] >= starts[1]) & (waves["time"] < starts[1] + 0.3 * WCK_PERIOD)
    for name in tables.PI_COLUMNS:
        waves[name][early] = np.roll(waves[name], 6)[early]
    rows, _ = tables.pi_phases(waves, [0, 1], starts, stop, 0.35)
    for row, expected in zip(rows, phases):
        assert row[1:] == pytest.approx(expected, abs=0.01e-12)


def test_pi_phases_refuse_a_window_that_compares_no_edges(monkeypatch):
    phases = [[106.7e-12, 229.4e-12, 169.0e-12, 41.6e-12], [110.6e-12, 233.4e-12, 173.0e-12, 45.7e-12]]
    waves, starts, stop = synthetic_sweep(phases, first_hold=tables.PI_FIRST_HOLD, hold=tables.PI_HOLD)
    monkeypatch.setattr(tables, "PI_WINDOW", 0.9 * WCK_PERIOD)
    with pytest.raises(BenchError, match="two settled edges"):
        tables.pi_phases(waves, [0, 1], starts, stop, 0.35)


def test_clock_lane_holds_the_slicer_inputs_in_place_of_the_front_end():
    levels = {"outp": 0.52, "outn": 0.49, "vthp": 0.56, "vthn": 0.45}
    subcircuit, instance = tables.clock_lane(levels)
    names = [line.split()[0] for line in subcircuit.splitlines()]
    assert names[0] == ".subckt" and names[-1] == ".ends"
    assert not {"Xpad", "Xbias", "Xctle", "Xref"} & set(names)
    assert {f"Xslicer{slicer}" for slicer in range(6)} | {"Xwck", "Xpi", "Xclkbuf", "Xdemux"} <= set(names)
    assert "Vhold_outp outp vss 0.52" in subcircuit and "Vhold_vthn vthn vss 0.45" in subcircuit
    ports = subcircuit.splitlines()[0].split()[2:]
    nodes = instance.split()
    assert nodes[0] == "Xlane" and nodes[-1] == "lane_clock" and len(nodes) == len(ports) + 2
    assert "pad" not in ports and "iref" not in ports and "sel0" in ports and "rstn" in ports
    without, instance = tables.clock_lane(levels, drop=["Xdemux"])
    assert "Xdemux" not in without and "rstn" not in instance.split()
    with pytest.raises(BenchError, match="no Xnone"):
        tables.clock_lane(levels, drop=["Xnone"])


# unwrapping

def wrapped_rows(start=0.0):
    """64 codes and the return to code 0, columns a quarter period apart, steps 3 to 5 ps, starting at `start`."""
    steps = 3.0e-12 + 2.0e-12 * (np.arange(CODES) % 2)
    steps *= WCK_PERIOD / steps.sum()
    phases = start + np.concatenate([[0.0], np.cumsum(steps)])
    rows = []
    for code, phase in zip(list(range(CODES)) + [0], phases):
        rows.append([code] + [(phase + offset) % WCK_PERIOD for offset in (0, 125e-12, 62.5e-12, 187.5e-12)])
    return rows, steps


@pytest.mark.parametrize("start", [10e-12, 200e-12])
def test_sweep_of_every_fourth_code_is_filled_in_straight_lines(start):
    rows, steps = wrapped_rows(start)
    thinned = [row for row in rows if row[0] % 4 == 0]
    table, filled_steps = tables.unwrap_pi(tables.fill_pi(thinned, 4))
    full, _ = tables.unwrap_pi(rows)
    assert np.allclose(table[::4], full[::4], atol=1e-15)
    # steps alternate 3 and 5 ps, so each group of four steps is 16 ps and its filled steps are 4 ps
    group = steps[:4].sum()
    assert np.allclose(filled_steps[:4, 0], group / 4)
    assert table[2, 0] - table[0, 0] == pytest.approx(group / 2)
    assert table[63, 0] - table[60, 0] == pytest.approx(3 * steps[60:].sum() / 4)


def test_sweep_of_every_fourth_code_refuses_a_missing_code():
    rows, _ = wrapped_rows(10e-12)
    thinned = [row for row in rows if row[0] % 4 == 0 and row[0] != 8]
    with pytest.raises(BenchError, match="every 4 codes"):
        tables.fill_pi(thinned, 4)


def test_sweep_of_every_fourth_code_refuses_a_step_backwards():
    rows, _ = wrapped_rows(10e-12)
    thinned = [row for row in rows if row[0] % 4 == 0]
    thinned[3] = [thinned[3][0], *thinned[1][1:]]
    with pytest.raises(BenchError, match="a group of 4 codes"):
        tables.fill_pi(thinned, 4)


@pytest.mark.parametrize("order", ["up", "down"])
@pytest.mark.parametrize("start", [10e-12, 200e-12])
def test_unwrap_across_the_wrap_in_both_orders(order, start):
    rows, steps = wrapped_rows(start)
    if order == "down":
        rows = rows[::-1]
    table, measured = tables.unwrap_pi(rows)
    assert table.shape == (CODES, 4)
    assert np.all(np.diff(table, axis=0) > 0)
    assert np.all((table[0] >= 0) & (table[0] < WCK_PERIOD))
    assert table[0, 0] == pytest.approx(start)
    assert table[0, 2] == pytest.approx((start + 62.5e-12) % WCK_PERIOD)
    assert table[-1, 0] - table[0, 0] == pytest.approx(WCK_PERIOD - steps[-1])
    assert measured[:, 0] == pytest.approx(steps)


def test_unwrap_refuses_a_backward_step():
    rows, _ = wrapped_rows()
    rows[20][3] = rows[19][3] - 1e-12
    with pytest.raises(BenchError, match="cke steps by"):
        tables.unwrap_pi(rows)


def test_unwrap_refuses_a_missing_code_and_a_repeat_that_disagrees():
    rows, _ = wrapped_rows()
    with pytest.raises(BenchError, match="63 of its 64"):
        tables.unwrap_pi(rows[:30] + rows[31:])
    rows[-1][1] += 3e-12
    with pytest.raises(BenchError, match="measured twice"):
        tables.unwrap_pi(rows)


def test_unwrap_refuses_a_phase_that_turns_twice():
    rows = [[code] + [(code * 2 * WCK_PERIOD / CODES + offset) % WCK_PERIOD for offset in (0, 125e-12, 62.5e-12, 187.5e-12)]
            for code in range(CODES)]
    with pytest.raises(BenchError, match="2.00 periods"):
        tables.unwrap_pi(rows)


# trim search

def run_search(trips):
    """The deck's search in plain numbers: a 1 lowers the input by the test's step and a 0 raises it."""
    steps = tables.trim_schedule(trips)
    level = 0.0
    inputs, decisions = [], []
    for test, step in enumerate(steps):
        index = max(0, (test - tables.TRIM_WARMUP) // len(tables.TRIM_STEPS))
        decision = level > trips[index]
        inputs.append(level)
        decisions.append(decision)
        level += -step if decision else step
    return np.array(inputs), np.array(decisions)


@pytest.mark.parametrize("direction", [1, -1])
def test_search_finds_every_trip_point(direction):
    trips = direction * (3e-3 + 1.3e-3 * np.arange(64) + 0.4e-3 * np.sin(np.arange(64)))
    trips[40:] += direction * 4e-3
    inputs, decisions = run_search(trips)
    found = tables.search_trips(inputs, decisions, list(range(64)))
    assert found == pytest.approx(trips, abs=0.1e-3 + 1e-9)


def test_search_resolves_every_trip_point_to_a_tenth_of_a_millivolt():
    assert tables.TRIM_STEPS[-1] == min(tables.TRIM_STEPS) == pytest.approx(0.1e-3)
    trips = 1.15e-3 * np.arange(64) + np.random.default_rng(3).uniform(-1e-3, 1e-3, 64)
    inputs, decisions = run_search(trips)
    errors = np.abs(np.array(tables.search_trips(inputs, decisions, list(range(64)))) - trips)
    assert 0.08e-3 < errors.max() <= 0.1e-3 + 1e-9


def test_search_reaches_a_jump_of_fifteen_millivolts():
    trips = 1.3e-3 * np.arange(64)
    trips[30:] += 15e-3
    inputs, decisions = run_search(trips)
    assert tables.search_trips(inputs, decisions, list(range(64))) == pytest.approx(trips, abs=0.1e-3 + 1e-9)


def test_search_that_never_crosses_fails():
    trips = 1.3e-3 * np.arange(64)
    trips[30:] += 30e-3
    inputs, decisions = run_search(trips)
    with pytest.raises(BenchError, match="code 30: the search never crossed"):
        tables.search_trips(inputs, decisions, list(range(64)))
    with pytest.raises(BenchError, match="tests"):
        tables.search_trips(inputs[:-1], decisions[:-1], list(range(64)))


def test_trip_point_is_midway_between_the_nearest_decisions():
    assert tables.trip_point([1.0e-3, 3.0e-3, 1.8e-3, 2.4e-3], [False, True, False, True]) == pytest.approx(2.1e-3)
    with pytest.raises(BenchError, match="lies above"):
        tables.trip_point([1.0e-3, 3.0e-3, 1.8e-3, 2.4e-3], [True, False, True, False])


def test_trim_codes_keep_both_ends_the_major_carries_and_every_eighth_code():
    codes = tables.TRIM_MEASURED
    assert codes == sorted(set(codes)) and len(codes) == 24
    assert {0, 63, 64, 127} <= set(codes)
    assert all({carry - 1, carry} <= set(codes) for carry in range(16, 128, 16))
    assert max(np.diff(codes)) <= 8


def test_trim_sweeps_walk_out_from_the_middle():
    assert tables.trim_sweeps([127, 0, 64, 63, 100, 10]) == {"up": [64, 100, 127], "down": [63, 10, 0]}
    assert tables.trim_sweeps([0, 63, 64, 120, 127]) == {"up": [64, 120, 127], "down": [63, 0, 0]}
    with pytest.raises(BenchError, match="63 and 64"):
        tables.trim_sweeps([0, 64, 127])
    with pytest.raises(BenchError, match="lie in"):
        tables.trim_sweeps([0, 63, 64, 128])


def test_trim_fill_keeps_measured_codes_and_is_linear_between():
    codes = np.arange(128)
    known = -61e-3 + 1.15e-3 * codes + 0.6e-3 * np.sin(codes) + np.where(codes >= 64, 2.8e-3, 0.0)
    measured = tables.TRIM_MEASURED
    table = tables.fill_trim(measured, known[measured])
    assert table[measured] == pytest.approx(known[measured], abs=1e-12)
    assert table[64] - table[63] == pytest.approx(known[64] - known[63])
    assert table[68] == pytest.approx(known[64] + (known[72] - known[64]) / 2)
    assert table[3] == pytest.approx(known[0] + 3 / 8 * (known[8] - known[0]))
    assert np.all(np.diff(table[64:72], 2) == pytest.approx(0, abs=1e-12))
    with pytest.raises(BenchError, match="from 0 to 127"):
        tables.fill_trim(measured[1:], known[measured[1:]])
    with pytest.raises(BenchError, match="pair up"):
        tables.fill_trim(measured, known[measured][:-1])


def trim_deck_waves(codes, after_zero, after_one, vdd=0.7):
    """Waveform file text of the trim deck, its searches run in plain numbers on a slicer with known trip points."""
    period = WCK_PERIOD
    sweeps = tables.trim_sweeps(codes)
    steps = tables.trim_schedule(sweeps["up"])
    cycles = 2 * len(steps)
    times = np.arange(0, cycles * period + 20e-12, 5e-12)
    edges = np.arange(cycles) * period + period / 2 + tables.CLOCK_EDGE / 2
    held = np.searchsorted(edges + 50e-12, times) - 1
    moved = np.searchsorted(2 * period * np.arange(1, len(steps) + 1), times, side="right")
    columns = []
    for walk in sweeps.values():
        guesses = np.concatenate([[0.0], np.cumsum(tables.TRIM_SLOPE * np.diff(walk))])
        index = [max(0, (test - tables.TRIM_WARMUP) // len(tables.TRIM_STEPS)) for test in range(len(steps))]
        columns.append(guesses[index][np.clip(held // 2, 0, None)])
    for number, walk in enumerate(sweeps.values()):
        for after, trips in enumerate((after_zero, after_one)):
            level, levels, decisions = 0.0, [0.0], []
            for test, step in enumerate(steps):
                code = walk[max(0, (test - tables.TRIM_WARMUP) // len(tables.TRIM_STEPS))]
                guess = columns[number][np.searchsorted(times, edges[2 * test + 1])]
                decision = level + guess > trips[code]
                decisions += [bool(after), decision]
                level += -step if decision else step
                levels.append(level)
            q = np.where(held >= 0, np.array(decisions)[np.clip(held, 0, None)], False) * vdd
            columns += [np.array(levels)[moved], q, vdd - q]
    header = "time " + " ".join(f"v(c{index})" for index in range(len(columns)))
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([times, *columns])]
    return "\n".join([header, *rows]) + "\n"


@pytest.mark.parametrize("codes", [None, [0, 63, 64, 100, 127]])
def test_trim_deck_reads_each_measured_codes_trip_points(tmp_path, monkeypatch, codes):
    everything = np.arange(128)
    known = -61e-3 + 1.15e-3 * everything + 0.6e-3 * np.sin(everything) + np.where(everything >= 64, 2.8e-3, 0.0)
    after_zero, after_one = known - 1.8e-3, known + 1.9e-3
    wanted = tables.TRIM_MEASURED if codes is None else codes

    def fake_run(corner, name, body, **options):
        if name.startswith("trim_common"):
            write_common_mode(tmp_path, name)
        else:
            (tmp_path / "trim.txt").write_text(trim_deck_waves(wanted, after_zero, after_one))
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    measured, zero, one, common = tables.measure_trim(fake_corner(tmp_path), codes)
    assert list(measured) == sorted(wanted)
    assert zero == pytest.approx(after_zero[measured], abs=0.1e-3 + 1e-9)
    assert one == pytest.approx(after_one[measured], abs=0.1e-3 + 1e-9)
    assert common == pytest.approx(0.505)


def test_trim_note_lists_the_measured_codes():
    text = " ".join(tables.measured_note(tables.TRIM_MEASURED))
    assert text.startswith("Measured at codes 0, 8, 15, 16, 24,") and "112, 120, 127;" in text
    assert "interpolated" in text
    assert all(len(line) <= 110 for line in tables.measured_note(tables.TRIM_MEASURED))


def slicer_waves(after_zero, after_one, start=0.0, vdd=0.7, forced=True):
    """Waveforms of the per-slicer deck, its searches run in plain numbers on slicers with known trip points."""
    schedule = tables.slicer_schedule()
    period = WCK_PERIOD
    cycles = 4 * len(schedule)
    times = np.arange(0, (cycles + 0.5) * period, 5e-12)
    edges = np.arange(cycles) * period + period / 2 + tables.CLOCK_EDGE / 2
    waves = {"time": times}
    for slicer, trips in enumerate(zip(after_zero, after_one)):
        levels, decisions = [[0.0], [0.0]], []
        for step, _ in schedule:
            for after in (0, 1):
                decision = start + levels[after][-1] > trips[after]
                decisions += [bool(after) if forced else not after, decision]
                levels[after].append(levels[after][-1] + (-step if decision else step))
        held = np.searchsorted(edges + 50e-12, times) - 1
        q = np.where(held >= 0, np.array(decisions)[np.clip(held, 0, None)], False) * vdd
        waves[f"q{slicer}"], waves[f"qb{slicer}"] = q, vdd - q
        for after in (0, 1):
            update = np.searchsorted(4 * period * np.arange(1, len(schedule) + 1) - (1 - after) * 2 * period, times,
                                     side="right")
            waves[f"search{slicer}_{after}"] = np.array(levels[after])[update]
    return waves


@pytest.mark.parametrize("order", [1, -1])
def test_slicer_search_finds_each_slicers_own_trip_point(order):
    start = 11.5e-3
    after_zero = start + np.array([-60.0e-3, -23.4e-3, -0.7e-3, 4.2e-3, 37.9e-3, 58.1e-3])[::order]
    after_one = after_zero + np.array([3.3e-3, 3.9e-3, 2.8e-3, 4.1e-3, 3.5e-3, 3.6e-3])
    waves = slicer_waves(after_zero, after_one, start)
    trips, zero, one = tables.slicer_trips(waves, start, 0.7, len(tables.SLICER_STEPS))
    assert zero == pytest.approx(after_zero, abs=0.04e-3)
    assert one == pytest.approx(after_one, abs=0.04e-3)
    assert trips == pytest.approx((after_zero + after_one) / 2, abs=0.04e-3)


def test_slicer_search_refusals():
    after_zero = np.array([-20e-3, -5e-3, 0.0, 3e-3, 9e-3, 30e-3])
    tests = len(tables.SLICER_STEPS)
    far = after_zero.copy()
    far[2] = 140e-3
    with pytest.raises(BenchError, match="slicer 2 after a 0: the search never crossed"):
        tables.slicer_trips(slicer_waves(far, after_zero + 3e-3), 0.0, 0.7, tests)
    with pytest.raises(BenchError, match="forcing cycle"):
        tables.slicer_trips(slicer_waves(after_zero, after_zero + 3e-3, forced=False), 0.0, 0.7, tests)
    waves = slicer_waves(after_zero, after_zero + 3e-3)
    stuck = (waves["time"] > 20 * WCK_PERIOD) & (waves["time"] < 21 * WCK_PERIOD)
    waves["q4"][stuck] = waves["qb4"][stuck] = 0.35
    with pytest.raises(BenchError, match="slicer 4: a decision did not resolve"):
        tables.slicer_trips(waves, 0.0, 0.7, tests)
    short = {name: wave[:wave.size // 2] for name, wave in slicer_waves(after_zero, after_zero + 3e-3).items()}
    with pytest.raises(BenchError, match="end before"):
        tables.slicer_trips(short, 0.0, 0.7, tests)


def test_slicer_bank_uses_the_lanes_instance_names():
    subcircuit, instance = tables.slicer_bank()
    lines = subcircuit.splitlines()
    assert instance.split()[0] == "Xlane" and instance.split()[-1] == lines[0].split()[1]
    slicers = [line.split() for line in lines if line.startswith("Xslicer")]
    assert [words[0] for words in slicers] == [f"Xslicer{slicer}" for slicer in range(6)]
    assert len({words[1] for words in slicers}) == 6 and all(words[3] == words[4] == "common" for words in slicers)
    assert all(words[-1] == "slicer" for words in slicers)


# pulse

def test_pulse_is_resampled_from_its_launch_and_cut_once_quiet():
    times = np.arange(0.3e-12, 3000e-12, 0.7e-12)
    values = 0.25 * np.exp(-((times - 211e-12) / 40e-12) ** 2) + np.where(times > 300e-12, 0.01 * np.exp(-(times - 300e-12) / 150e-12), 0)
    rows = tables.pulse_rows(times, values)
    table = np.array(rows)
    assert table[0, 0] == 0 and np.all(np.diff(table[:, 0]) == 1)
    assert table[np.argmax(table[:, 1]), 0] == 211
    assert len(rows) % 125 == 0
    assert abs(table[-1, 1]) < 0.25e3 * tables.PULSE_TAIL
    assert len(rows) < 2000
    tables.check_table("pulse.txt", rows)


def test_pulse_still_ringing_at_its_end_fails():
    times = np.arange(0, 1000e-12, 1e-12)
    values = 0.2 * np.exp(-times / 300e-12)
    with pytest.raises(BenchError, match="died out"):
        tables.pulse_rows(times, values)
    with pytest.raises(BenchError, match="flat"):
        tables.pulse_rows(times, 0 * values)


# table files

def pair_rows():
    """A device table on the pair's grid: current rising with vgs and vds, charges rising with vgs."""
    vgs, vds, vsb = (tables.ctle_tables.axis(*tables.ctle_tables.PAIR_AXES[name]) for name in ("vgs", "vds", "vsb"))
    body, drain, gate = np.meshgrid(vsb, vds, vgs, indexing="ij")
    current = 800 * np.clip(gate - 0.25, 0, None) ** 2 * (1 + 0.2 * drain) * (1 - 0.1 * body)
    return np.column_stack([current.ravel(), 0.2 * gate.ravel(), -0.1 * gate.ravel(), -0.1 * gate.ravel()]).tolist()


def good_tables():
    codes = np.arange(CODES)
    switch = np.arange(61) * 10.0
    return {
        "vref.txt": [[code, 490 + 1.1 * code] for code in codes],
        "scale.txt": [[code, 71 + 5.4 * code] for code in range(16)],
        "trim.txt": [[code, -71 + 1.3 * code] for code in range(128)],
        "pi.txt": [[code, 106 + 3.9 * code, 229 + 3.9 * code, 169 + 3.9 * code, 41 + 3.9 * code] for code in codes],
        "pulse.txt": [[t, np.exp(-t / 100)] for t in range(1250)],
        "ctle.txt": [(key, float(index + 1)) for index, key in enumerate(tables.CTLE_KEYS)],
        "ctle_n1.txt": pair_rows(),
        "ctle_n2.txt": pair_rows(),
        "ctle_switch.txt": [[20 * (pad - gate), 0.01 * gate] for pad in switch for gate in switch],
        "ctle_step.txt": [[t, 538.4 + (t > 400), 525.5, 19.5 + 8 * (t > 400)] for t in range(800)],
        "ctle_sweep.txt": [[pad, vref, 0.8 * (pad - vref)] for vref in (504.6, 539.7, 573.8)
                           for pad in range(250, 760, 10)],
        "corner.txt": [("ui_ps", 125), ("wck_period_ps", 250), ("launch_ps", 339.3), ("pad_mid_mv", 538.4),
                       ("vref_tau_ps", 10080), ("pulse_step_ps", 1), ("zero_threshold_mv", 0.5)],
        "offset.txt": [[slicer, 3.0 - slicer] for slicer in range(6)],
    }


def test_tables_round_trip(tmp_path):
    for name, rows in good_tables().items():
        tables.write_table(tmp_path / name, ["Generated by a test"], rows)
        back = tables.read_table(tmp_path / name)
        assert len(back) == len(rows)
        if name not in tables.KEY_FILES:
            assert np.allclose(np.array(back), np.array(rows, float), atol=1e-5, rtol=1e-6)
    text = (tmp_path / "pi.txt").read_text().splitlines()
    assert text[0] == "# Generated by a test" and text[1] == "# code ckd_ps ckdb_ps cke_ps ckeb_ps"
    assert (tmp_path / "corner.txt").read_text().splitlines()[-1] == "zero_threshold_mv 0.5"


def fake_measurements(monkeypatch, known):
    """Every deck of the table set replaced by known answers. Returns the list that each call is logged in, with
    the process that made it."""
    measured = np.array(tables.TRIM_MEASURED)
    pulse_times = np.arange(0.3e-12, 3000e-12, 0.7e-12)
    pulse_values = 0.25 * np.exp(-((pulse_times - 211e-12) / 40e-12) ** 2) + np.where(
        pulse_times > 300e-12, 0.01 * np.exp(-(pulse_times - 300e-12) / 150e-12), 0)
    rows, _ = wrapped_rows(20e-12)
    lane_trips = known[64] + np.array([-12.0, 3.5, 0.0, 20.25, -7.0, 1.0]) * 1e-3
    levels = {"pad": 0.5384, "vref": 0.5255, "outp": 0.512, "outn": 0.4925, "vthp": 0.56, "vthn": 0.45}
    record = {"time": np.arange(0, 800e-12, 1e-12)}
    record.update(pad=np.full(800, 0.5384), vref=np.full(800, 0.5255), out=np.full(800, 0.0195))
    pair = np.array(pair_rows()) * [1e-6, 1e-15, 1e-15, 1e-15]
    switch = np.array(good_tables()["ctle_switch.txt"]) * [1e-6, 1e-15]
    elements = {key: 1e-13 if key.endswith("_ff") else 700.0 for key in tables.ctle_tables.ELEMENTS}
    answers = {
        "measure_pulse": lambda corner, before, after: (pulse_times, pulse_values, 0.8 * pulse_values, levels,
                                                        record),
        "measure_pad_level": lambda corner: 0.53844,
        "measure_references": lambda corner, pad: (0.504 + 1.1e-3 * np.arange(64), 31, 0.071 + 5.4e-3 * np.arange(16),
                                                   10e-9),
        "measure_trim": lambda corner: (measured, known[measured] - 1.8e-3, known[measured] + 1.8e-3, 0.5076),
        "measure_pi": lambda corner, every=1: ([row for row in rows if row[0] % every == 0], 60.7e-12),
        "measure_slicer_trips": lambda corner, code: (lane_trips, lane_trips - 1.7e-3, lane_trips + 1.7e-3),
        "measure_devices": lambda corner: (elements, {"n1": pair, "n2": pair}, switch, (0.25, 0.01, 61)),
        "measure_load": lambda corner, common, thresholds: {"outp": 3.5e-15, "outn": 3.6e-15},
        "measure_zero_threshold": lambda corner, code, pad: -2.5e-3 + 0.1e-3 * (code - 31) + (pad - 0.53844),
        "measure_ctle_sweep": lambda corner: [[pad, vref, 0.8 * (pad - vref)] for vref in (0.5, 0.54)
                                              for pad in (0.3, 0.5, 0.7)],
    }
    calls = []

    def logged(name, answer):
        def call(*arguments, **keywords):
            calls.append((name, os.getpid()))
            return answer(*arguments, **keywords)
        return call

    for name, answer in answers.items():
        monkeypatch.setattr(tables.ctle_tables if name == "measure_devices" else tables, name, logged(name, answer))
    return calls


def test_table_set_fills_the_trim_table_from_its_measured_codes(tmp_path, monkeypatch):
    codes = np.arange(128)
    known = -61e-3 + 1.15e-3 * codes + 0.6e-3 * np.sin(codes) + np.where(codes >= 64, 2.8e-3, 0.0)
    measured = np.array(tables.TRIM_MEASURED)
    fake_measurements(monkeypatch, known)
    figures = tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    offsets = np.array(tables.read_table(tmp_path / "out" / "offset.txt"))
    assert offsets[:, 1] == pytest.approx([-12.0, 3.5, 0.0, 20.25, -7.0, 1.0], abs=1e-5)
    corner = dict(tables.read_table(tmp_path / "out" / "corner.txt"))
    assert corner["zero_threshold_mv"] == pytest.approx(-2.5)
    assert "no mismatch" in (tmp_path / "out" / "offset.txt").read_text()
    table = np.array(tables.read_table(tmp_path / "out" / "trim.txt"))
    assert table[measured, 1] == pytest.approx(known[measured] * 1e3, abs=1e-5)
    assert table[:, 1] == pytest.approx(np.interp(codes, measured, known[measured]) * 1e3, abs=1e-5)
    text = (tmp_path / "out" / "trim.txt").read_text()
    assert "# Measured at codes 0, 8, 15, 16," in text and "interpolated linearly" in text
    assert "3.60 to 3.60 mV higher" in text
    assert figures["trim_codes_measured"] == len(measured)


def test_table_set_says_where_the_references_were_taken(tmp_path, monkeypatch):
    codes = np.arange(128)
    fake_measurements(monkeypatch, -61e-3 + 1.15e-3 * codes)
    figures = tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    assert figures["reference_vref_code"] == 31 and figures["pad_level_mv"] == pytest.approx(538.44)
    assert figures["threshold_scale9_mv"] == pytest.approx(71 + 9 * 5.4)
    comments = {}
    for name in ["vref.txt", "scale.txt", "corner.txt", "trim.txt"]:
        lines = (tmp_path / "out" / name).read_text().splitlines()
        comments[name] = " ".join(line[2:] for line in lines if line.startswith("# "))
    assert "operating point of each code" in comments["vref.txt"] and "(538.4 mV" in comments["vref.txt"]
    assert "operating point of each scale" in comments["scale.txt"]
    assert "at vref code 31, the code nearest the pad's mid level" in comments["scale.txt"]
    assert "zero set at vref code 31" in comments["corner.txt"] and " ns hold" not in comments["scale.txt"]
    assert "resolved to 0.100 mV" in comments["trim.txt"]
    assert dict(tables.read_table(tmp_path / "out" / "corner.txt"))["zero_threshold_mv"] == pytest.approx(-2.5)


def test_table_set_runs_every_deck_in_this_process_one_after_another(tmp_path, monkeypatch):
    codes = np.arange(128)
    calls = fake_measurements(monkeypatch, -61e-3 + 1.15e-3 * codes)
    figures = tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    assert [name for name, _ in calls] == ["measure_pi", "measure_trim", "measure_pad_level", "measure_references",
                                           "measure_pulse", "measure_slicer_trips", "measure_devices",
                                           "measure_load", "measure_zero_threshold", "measure_ctle_sweep"]
    assert {process for _, process in calls} == {os.getpid()}
    assert {"cpu_pi_s", "cpu_trim_s", "cpu_pulse_s", "cpu_total_s"} <= set(figures)
    assert "cpu_pi_levels_s" not in figures and "cpu_pi0_s" not in figures
    assert figures["pi_spacing_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_table_set_keeps_a_trim_table_that_falls_and_reports_its_worst_step(tmp_path, monkeypatch):
    codes = np.arange(128)
    known = -61e-3 + 1.15e-3 * codes
    known[32:] -= 1.15e-3 + 1.62e-3
    known[64:] -= 1.15e-3 + 1.01e-3
    fake_measurements(monkeypatch, known)
    figures = tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    assert figures["trip_step_min_mv"] == pytest.approx(-1.62)
    assert figures["trip_step_min_code"] == 31
    assert figures["trip_step_max_mv"] == pytest.approx(1.15)
    table = np.array(tables.read_table(tmp_path / "out" / "trim.txt"))
    assert table[64, 1] - table[63, 1] == pytest.approx(-1.01, abs=1e-5)
    assert "The smallest step is -1.620 mV, from code 31 to 32." in " ".join(
        line[2:] for line in (tmp_path / "out" / "trim.txt").read_text().splitlines())


def test_table_set_fails_on_a_trip_that_the_search_cannot_resolve(tmp_path, monkeypatch):
    codes = np.arange(128)
    known = -61e-3 + 1.15e-3 * codes
    known[127] += 30e-3
    wanted = [0, 31, 32, 63, 64, 127]

    def fake_run(corner, name, body, **options):
        if name.startswith("trim_common"):
            write_common_mode(tmp_path, name)
        else:
            (tmp_path / "trim.txt").write_text(trim_deck_waves(wanted, known - 1.8e-3, known + 1.8e-3))
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    with pytest.raises(BenchError, match="trim code 127: the search never crossed"):
        tables.measure_trim(fake_corner(tmp_path), wanted)


# fingerprint

def project_copy(folder):
    """The files that the fingerprint reads, and a module that the table generator does not import."""
    for pattern in ["analog/*.sp", "bench/lib/*.py", "bench/parts/*.py", "bench/parts/*.sp", "signoff/pomtra.toml"]:
        for path in ROOT.glob(pattern):
            target = folder / path.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(path.read_bytes())
    return folder


def test_fingerprint_covers_the_netlists_the_generator_and_the_options(tmp_path):
    root = project_copy(tmp_path)
    names = {path.relative_to(root).as_posix() for path in tables.generator_files(root)}
    assert {"bench/lib/tables.py", "bench/lib/lane_deck.py", "bench/lib/simulation.py", "bench/lib/mismatch.py",
            "bench/parts/sources.py"} <= names
    assert "bench/lib/jtol.py" not in names
    first = tables.fingerprint(root)
    assert first == tables.fingerprint(ROOT) and len(first) == 64
    (root / "bench" / "lib" / "jtol.py").write_text("# not part of the table decks\n")
    assert tables.fingerprint(root) == first
    for path, change in [("analog/slicer.sp", lambda text: text + "* one more line\n"),
                         ("bench/lib/lane_constants.py",
                          lambda text: text.replace("T_RESET = 600e-12", "T_RESET = 650e-12")),
                         ("bench/parts/channel.sp", lambda text: text + "* one more line\n"),
                         ("signoff/pomtra.toml", lambda text: text.replace("rshunt=1e9", "rshunt=1e10"))]:
        before = (root / path).read_text()
        (root / path).write_text(change(before))
        assert tables.fingerprint(root) != first, path
        (root / path).write_text(before)
        assert tables.fingerprint(root) == first
    (root / "analog" / "spare.sp").write_text("* a new block\n")
    assert tables.fingerprint(root) != first


def test_table_set_carries_the_fingerprint_in_every_file(tmp_path, monkeypatch):
    codes = np.arange(128)
    fake_measurements(monkeypatch, -61e-3 + 1.15e-3 * codes)
    tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    assert tables.table_fingerprints(tmp_path / "out") == {name: tables.fingerprint() for name in tables.TABLE_FILES}
    for name in tables.TABLE_FILES:
        lines = (tmp_path / "out" / name).read_text().splitlines()
        assert lines[0].startswith("# Generated by") and lines[1].startswith(f"# {tables.FINGERPRINT_TEXT} ")
        assert len(tables.read_table(tmp_path / "out" / name)) > 0


def test_table_set_refuses_a_netlist_that_changed_while_it_was_measured(tmp_path, monkeypatch):
    codes = np.arange(128)
    fake_measurements(monkeypatch, -61e-3 + 1.15e-3 * codes)
    stamps = iter(["a" * 64, "b" * 64])
    monkeypatch.setattr(tables, "fingerprint", lambda: next(stamps))
    with pytest.raises(BenchError, match="changed while the tables were measured"):
        tables.write_tables(fake_corner(tmp_path), tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, fault, message", [
    ("vref.txt", lambda rows: rows[:-1], "63 rows"),
    ("scale.txt", lambda rows: rows[:5] + [[5, rows[3][1]]] + rows[6:], "does not rise"),
    ("trim.txt", lambda rows: rows[::-1], "codes are not"),
    ("pi.txt", lambda rows: [row[:4] for row in rows], "columns"),
    ("pi.txt", lambda rows: rows[:10] + [rows[10][:3]] + rows[11:], "columns"),
    ("vref.txt", lambda rows: rows[:10] + [[10, "491.1"]] + rows[11:], "not a number"),
    ("pi.txt", lambda rows: rows[:10] + [[10, 106, 229, float("nan"), 41]] + rows[11:], "not a number"),
    ("pi.txt", lambda rows: [[row[0], row[1] * 3, row[2] * 3, row[3] * 3, row[4] * 3] for row in rows], "whole period"),
    ("pi.txt", lambda rows: [[row[0], row[1], row[3], row[2], row[4]] for row in rows], "quarter period"),
    ("ctle_n1.txt", lambda rows: rows[:-1],
     f"{tables.ROWS['ctle_n1.txt'] - 1} rows, expected {tables.ROWS['ctle_n1.txt']}"),
    ("ctle_n2.txt", lambda rows: rows[:10] + [[1.0, 0.1, float("nan"), 0.0]] + rows[11:], "not a number"),
    ("ctle_switch.txt", lambda rows: rows[:-1], "not a square grid"),
    ("ctle.txt", lambda rows: rows[:4] + rows[5:], "expected"),
    ("ctle_step.txt", lambda rows: [row[:3] for row in rows], "columns"),
    ("pulse.txt", lambda rows: rows[:500], "fewer than eight"),
    ("pulse.txt", lambda rows: rows[1:], "times are not"),
    ("corner.txt", lambda rows: rows[:3] + rows[4:], "expected"),
    ("corner.txt", lambda rows: rows[:3] + [("pad_mid_mv", float("nan"))] + rows[4:], "not a number"),
])
def test_writer_refuses_a_broken_table(tmp_path, name, fault, message):
    rows = fault(good_tables()[name])
    with pytest.raises(BenchError, match=message):
        tables.write_table(tmp_path / name, ["Generated by a test"], rows)
    assert not (tmp_path / name).exists()


def duty_rows(ckdb_ps, ckeb_ps):
    """Columns exactly a quarter period apart, with ckdb and ckeb then moved by the given picoseconds."""
    return [[code, 10 + 3.9 * code, 135 + ckdb_ps + 3.9 * code, 72.5 + 3.9 * code, 197.5 + ckeb_ps + 3.9 * code]
            for code in range(CODES)]


@pytest.mark.parametrize("ckdb_ps, ckeb_ps", [(-30.0, 20.0), (20.0, -30.0)])
def test_interpolator_table_keeps_a_duty_cycle_error_and_reports_the_worst(tmp_path, ckdb_ps, ckeb_ps):
    rows = duty_rows(ckdb_ps, ckeb_ps)
    tables.write_table(tmp_path / "pi.txt", ["Generated by a test"], rows)
    error = tables.pi_spacing_error(np.array(tables.read_table(tmp_path / "pi.txt"))[:, 1:] * 1e-12)
    assert tables.worst_signed(error) * 1e12 == pytest.approx(-30.0, abs=1e-4)
    assert error[:, 1] * 1e12 == pytest.approx(np.full(len(rows), ckdb_ps), abs=1e-4)


def swapped(first, second):
    """The table's rows with two of its phase columns (1 to 4) exchanged."""
    def fault(rows):
        out = [list(row) for row in rows]
        for row in out:
            row[first], row[second] = row[second], row[first]
        return out
    return fault


@pytest.mark.parametrize("fault", [
    *(swapped(first, second) for first, second in itertools.combinations(range(1, 5), 2)),
    lambda rows: [[row[0], row[1], row[2], row[3] + 70.0, row[4]] for row in rows],
    lambda rows: [[row[0], row[1], row[2] - 63.0, row[3], row[4]] for row in rows],
])
def test_interpolator_table_refuses_a_swapped_or_lost_column(tmp_path, fault):
    with pytest.raises(BenchError, match="order ckd, cke, ckdb, ckeb"):
        tables.write_table(tmp_path / "pi.txt", ["Generated by a test"], fault(good_tables()["pi.txt"]))


def test_worst_signed_keeps_the_sign_in_either_order():
    assert tables.worst_signed([3.0, -5.0, 4.0]) == -5.0
    assert tables.worst_signed([-3.0, 5.0, -4.0]) == 5.0
    with pytest.raises(BenchError, match="no value"):
        tables.worst_signed([])


def test_trim_table_that_falls_at_a_carry_is_kept(tmp_path):
    rows = good_tables()["trim.txt"]
    for row in rows[32:]:
        row[1] -= 1.3 + 1.62
    tables.write_table(tmp_path / "trim.txt", ["Generated by a test"], rows)
    back = np.array(tables.read_table(tmp_path / "trim.txt"))
    assert back[32, 1] - back[31, 1] == pytest.approx(-1.62, abs=1e-5)
    step, code = tables.worst_step(back[:, 1])
    assert (step, code) == (pytest.approx(-1.62, abs=1e-5), 31)


def test_worst_step_keeps_its_sign_and_names_the_code_it_starts_from():
    assert tables.worst_step([0.0, 1.0, 2.5, 0.88, 2.0]) == (pytest.approx(-1.62), 2)
    assert tables.worst_step([0.0, 1.0, 1.5, 3.0]) == (pytest.approx(0.5), 1)
    with pytest.raises(BenchError, match="no step"):
        tables.worst_step([1.0])


def test_reader_refuses_a_garbled_or_missing_table(tmp_path):
    tables.write_table(tmp_path / "scale.txt", ["Generated by a test"], good_tables()["scale.txt"])
    lines = (tmp_path / "scale.txt").read_text().splitlines()
    lines[7] = "5 76.4x"
    (tmp_path / "scale.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="line 8"):
        tables.read_table(tmp_path / "scale.txt")
    (tmp_path / "vref.txt").write_text("# short\n0 490.0\n1 491.1\n")
    with pytest.raises(BenchError, match="2 rows"):
        tables.read_table(tmp_path / "vref.txt")
    (tmp_path / "corner.txt").write_text("ui_ps 125 ps\n")
    with pytest.raises(BenchError, match="line 1"):
        tables.read_table(tmp_path / "corner.txt")
    with pytest.raises(BenchError, match="no table file"):
        tables.read_table(tmp_path / "pi.txt")


# decks that leave nothing behind

def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda corner, name, body, **options: "ANALYSIS_END")
    corner = fake_corner(tmp_path)
    with pytest.raises(BenchError, match="no sweep file"):
        tables.measure_ctle_sweep(corner)
    with pytest.raises(BenchError, match="no waveform file"):
        tables.measure_vref_tau(corner, 0.5384)
    with pytest.raises(BenchError, match="wrote no points"):
        tables.measure_references(corner, 0.5384)
    with pytest.raises(BenchError, match="no waveform file"):
        tables.measure_pi(corner, [0, 1])


def write_common_mode(folder, name="trim_common"):
    (folder / f"{name}.txt").write_text("time v(outp) v(outn)\n0 0.51 0.50\n1e-12 0.51 0.50\n1e-11 0.51 0.50\n")


def test_trim_and_slicer_decks_without_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda corner, name, body, **options: "ANALYSIS_END")
    corner = fake_corner(tmp_path)
    with pytest.raises(BenchError, match=r"no waveform file .*trim_common\w*.txt"):
        tables.measure_trim(corner)

    def common_mode_only(corner, name, body, **options):
        if name.startswith("trim_common"):
            write_common_mode(tmp_path, name)
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", common_mode_only)
    with pytest.raises(BenchError, match=r"no waveform file .*/trim.txt"):
        tables.measure_trim(corner)
    with pytest.raises(BenchError, match="no waveform file .*slicer_trips.txt"):
        tables.measure_slicer_trips(corner)


def test_garbled_slicer_waveform_fails(tmp_path, monkeypatch):
    def fake_run(corner, name, body, **options):
        if name.startswith("trim_common"):
            write_common_mode(tmp_path, name)
        else:
            (tmp_path / "slicer_trips.txt").write_text("time v(search0_0)\n0 0\n1e-12 x\n2e-12 0\n")
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    with pytest.raises(BenchError, match="not numeric"):
        tables.measure_slicer_trips(fake_corner(tmp_path), 64)
    with pytest.raises(BenchError, match="not in 0 to 127"):
        tables.measure_slicer_trips(fake_corner(tmp_path), 128)


# the CTLE's load and DC record

def sweep_deck(folder, garble=False, short=False):
    """run_ngspice for the DC record: each code's vref from its bits, outp - outn = 0.8 (pad - vref) + 10 mV."""
    def run(corner, name, body, **options):
        code = sum(1 << bit for bit in range(6) if f"Vvref_code{bit} vref_code{bit} 0 {corner.vdd}" in body)
        pad = np.arange(corner.vddq - 0.45, corner.vddq + 0.05 + 1e-9, 0.01)[:40 if short else None]
        vref = 0.49 + 1.2e-3 * code
        outp = 0.5 + 0.4 * (pad - vref) + 5e-3
        lines = ["v-sweep v(pad) v(vref) v(outp) v(outn)"]
        lines += [f"{x:.6e} {x:.6e} {vref:.6e} {p:.6e} {1.0 - p:.6e}" for x, p in zip(pad, outp)]
        if garble:
            lines[7] = "0.31 0.31 x 0.5 0.5"
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return "ANALYSIS_END"
    return run


def test_ctle_sweep_gives_pad_vref_and_output_at_each_code(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", sweep_deck(tmp_path))
    rows = np.array(tables.measure_ctle_sweep(fake_corner(tmp_path)))
    assert rows.shape == (153, 3)
    assert rows[0, 0] == pytest.approx(0.25) and rows[50, 0] == pytest.approx(0.75)
    assert np.unique(rows[:, 1].round(6)) == pytest.approx([0.49, 0.49 + 32 * 1.2e-3, 0.49 + 63 * 1.2e-3])
    assert rows[:, 2] == pytest.approx(0.8 * (rows[:, 0] - rows[:, 1]) + 0.01, abs=1e-9)


def test_ctle_sweep_refuses_a_garbled_or_short_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", sweep_deck(tmp_path, garble=True))
    with pytest.raises(BenchError, match="not all numbers"):
        tables.measure_ctle_sweep(fake_corner(tmp_path))
    monkeypatch.setattr(tables, "run_ngspice", sweep_deck(tmp_path, short=True))
    with pytest.raises(BenchError, match="gave 40 points, not 51"):
        tables.measure_ctle_sweep(fake_corner(tmp_path))


def test_load_is_the_mean_of_both_clock_states_on_each_output(tmp_path, monkeypatch):
    decks = {}
    readings = {"ctle_load_outp_low": 3.529e-15, "ctle_load_outp_high": 4.565e-15, "ctle_load_outn_low": 3.61e-15,
                "ctle_load_outn_high": 4.51e-15}

    def run(corner, name, body, **options):
        decks[name] = body
        return f"LOAD {-readings[name]:.4g}\nANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", run)
    found = tables.measure_load(fake_corner(tmp_path), 0.5, (0.56, 0.45))
    assert found["outp"] == pytest.approx(4.047e-15, rel=1e-6) and found["outn"] == pytest.approx(4.06e-15, rel=1e-6)
    assert "Voutp outp 0 DC 0.5 AC 1" in decks["ctle_load_outp_low"]
    assert "Voutn outn 0 DC 0.5\n" in decks["ctle_load_outp_low"]
    assert "Voutn outn 0 DC 0.5 AC 1" in decks["ctle_load_outn_high"]
    assert "Vclk clk 0 0\n" in decks["ctle_load_outp_low"] and "Vclk clk 0 0.7\n" in decks["ctle_load_outp_high"]


@pytest.mark.parametrize("printed, message", [("ANALYSIS_END", "printed no load"),
                                              ("LOAD 3.5e-15\nANALYSIS_END", "reads -3.5e-15 F"),
                                              ("LOAD 3.5x-15\nANALYSIS_END", "printed no load")])
def test_load_refuses_a_missing_or_wrong_signed_reading(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(tables, "run_ngspice", lambda corner, name, body, **options: printed)
    with pytest.raises(BenchError, match=message):
        tables.measure_load(fake_corner(tmp_path), 0.5, (0.56, 0.45))


# hand runs

def test_hand_run_writes_its_own_header_and_netlist(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    corner = tables.corner_from_table("ss_cold", tmp_path / "run")
    header = corner.header.read_text()
    assert f".include {models / '7nm_SS.pm'}" in header
    assert ".temp 0" in header and ".param vdd=0.665 vddq=0.665 rfac=0.85 cfac=1.1 wire=1" in header
    assert "rshunt=1e9" in header
    netlist = corner.netlist.read_text()
    assert "analog/slicer.sp" in netlist and "analog/pi.sp" in netlist and "lane.sp" not in netlist
    doubled = hand_corner.corner_at("ss_cold", tmp_path / "doubled", wire=2)
    assert doubled.wire == 2.0 and "cfac=1.1 wire=2\n" in doubled.header.read_text()
    assert "wire=1" not in doubled.header.read_text()
    with pytest.raises(BenchError, match="positive"):
        hand_corner.corner_at("ss_cold", tmp_path / "none", wire=0)


def test_the_hand_corner_keeps_the_tables_fingerprint():
    assert "bench/lib/hand_corner.py" not in [path.relative_to(tables.ROOT).as_posix()
                                              for path in tables.generator_files()]


def test_hand_run_refuses_an_unknown_corner_or_kit(tmp_path, monkeypatch, capsys):
    assert tables.main([str(tmp_path / "out"), "--corner", "nocorner", "--run", str(tmp_path / "run")]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert tables.main([str(tmp_path / "out"), "--corner", "tt", "--run", str(tmp_path / "run")]) == 1
    assert "no model file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_the_committed_typical_tables_match_todays_netlists_and_generator():
    found = tables.table_fingerprints(tables.ROOT / "tests" / "cases" / "model_tt")
    assert set(found.values()) == {tables.fingerprint()}
