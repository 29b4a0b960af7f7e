"""Known answers for the offset bench: worst pick, trim shape, the model's trips, calibration and its parse."""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from benches import offset  # noqa: E402
from lib import tables  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.simulation import Corner  # noqa: E402

MV = 1e-3


def linear_trips(offsets_mv, slope_mv=1.0):
    """Six slicers whose trip rises by slope_mv a code from offsets_mv at code 64, in volts."""
    codes = np.arange(tables.TRIM_CODES)
    return np.array([(offset_mv + slope_mv * (codes - 64)) * MV for offset_mv in offsets_mv])


def fake_corner(folder):
    return Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, folder / "header.spice", folder / "cells.spice", folder)


# worst pick

def test_worst_keeps_the_sign_in_either_order():
    assert offset.worst([3 * MV, -5 * MV]) == (-5 * MV, (1,))
    assert offset.worst([-5 * MV, 3 * MV]) == (-5 * MV, (0,))
    assert offset.worst([5 * MV, -3 * MV]) == (5 * MV, (0,))
    assert offset.worst([-3 * MV, 5 * MV]) == (5 * MV, (1,))
    assert offset.worst([[1 * MV, 2 * MV], [-7 * MV, 6.9 * MV]]) == (-7 * MV, (1, 0))


def test_worst_refuses_nothing_or_a_missing_value():
    with pytest.raises(BenchError):
        offset.worst([])
    with pytest.raises(BenchError):
        offset.worst([1 * MV, np.nan])


# trim shape

def test_trim_shape_known_answer():
    codes = [0, 8, 63, 64, 72, 127]
    trips = np.array([-70.0, -60.0, -2.0, 5.0, 15.0, 80.0]) * MV
    shape = offset.trim_shape(codes, trips)
    assert shape["trim_step_min_mv"] == pytest.approx(58 / 55)
    assert shape["trim_step_max_mv"] == pytest.approx(7.0)
    assert shape["trim_range_low_mv"] == pytest.approx(-75.0)
    assert shape["trim_range_high_mv"] == pytest.approx(75.0)


def test_trim_shape_reports_a_falling_step_with_its_sign():
    shape = offset.trim_shape([0, 63, 64, 127], np.array([-60.0, 1.5, 0.5, 60.0]) * MV)
    assert shape["trim_step_min_mv"] == pytest.approx(-1.0)
    assert shape["trim_range_low_mv"] == pytest.approx(-60.5)


def test_trim_shape_needs_both_ends_and_the_middle():
    with pytest.raises(BenchError, match="must be measured"):
        offset.trim_shape([0, 63, 127], np.array([-60.0, 0.0, 60.0]) * MV)
    with pytest.raises(BenchError, match="rise"):
        offset.trim_shape([0, 64, 64, 127], np.zeros(4))


# the model's trips

def test_predicted_trips_pass_through_each_slicers_own_trip_at_64():
    trim = (np.arange(128) - 64) * 1.3 * MV + 5 * MV
    raw = np.array([20.0, -3.0]) * MV
    trips = offset.predicted_trips(trim, raw)
    assert trips.shape == (2, 128)
    assert trips[:, 64] == pytest.approx(raw)
    assert trips[0, 0] == pytest.approx(20 * MV - 64 * 1.3 * MV)
    assert trips[1, 127] == pytest.approx(-3 * MV + 63 * 1.3 * MV)


def test_written_trips_are_in_millivolts(tmp_path):
    offset.write_trips(tmp_path / "trips.txt", [linear_trips([1, 2, 3, 4, 5, 6])])
    lines = (tmp_path / "trips.txt").read_text().splitlines()
    assert lines[0] == "1" and len(lines) == 7
    assert [float(word) for word in lines[3].split()][64] == pytest.approx(3.0)
    with pytest.raises(BenchError):
        offset.write_trips(tmp_path / "short.txt", [linear_trips([1, 2, 3, 4, 5])])


# the calibration bench's output

GOOD = """\
CAL 0 codes 74 53 127 0 63 64 fail 0 0 1 1 0 0 words 32
CAL 1 codes 64 63 0 127 53 74 fail 0 0 1 1 0 0 words 32
VERDICT offset_bench samples=2 checks=36 failed=0
"""


def test_parse_reads_codes_and_fails():
    codes, fails = offset.parse_calibration(GOOD, 2)
    assert codes.tolist() == [[74, 53, 127, 0, 63, 64], [64, 63, 0, 127, 53, 74]]
    assert fails.tolist() == [[False, False, True, True, False, False]] * 2


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("CAL 1 codes 64 63 0 127 53 74 fail 0 0 1 1 0 0 words 32\n", ""), "1 results for 2"),
    (GOOD.replace("codes 64 63 0", "codes 64 6x 0"), "garbled"),
    (GOOD.replace("fail 0 0 1 1 0 0 words 32\nCAL 1", "fail 0 0 1 1 0 words 32\nCAL 1"), "garbled"),
    (GOOD.replace("CAL 1", "CAL 2"), "sample 2 where 1"),
    (GOOD.replace("127 0 63", "128 0 63", 1), "beyond 127"),
    (GOOD.replace("VERDICT offset_bench samples=2 checks=36 failed=0\n", ""), "0 verdict lines"),
    (GOOD.replace("failed=0", "failed=1") + "FAIL sample 1 slicer 2\n", "failed 1 of 36"),
    (GOOD.replace("samples=2", "samples=3"), "read 3 samples"),
])
def test_parse_refuses_a_missing_or_garbled_line(text, message):
    with pytest.raises(BenchError, match=message):
        offset.parse_calibration(text, 2)


# the calibration bench itself

def test_calibration_finds_the_codes_worked_out_by_hand(tmp_path):
    # The logic keeps the highest code whose trip is still below 0. Slicer 4 steps 2 mV a code.
    first = linear_trips([-10.5, 10.5, -70.0, 70.0, 0.5, -0.5])
    first[4] = linear_trips([5.0] * 6, slope_mv=2.0)[4]
    second = first[::-1].copy()
    codes, fails = offset.calibrate(tmp_path, [first, second])
    assert codes.tolist() == [[74, 53, 127, 0, 61, 64], [64, 61, 0, 127, 53, 74]]
    assert fails.tolist() == [[False, False, True, True, False, False], [False, False, True, True, False, False]]


def test_calibration_bench_fails_on_a_short_file(tmp_path):
    offset.calibrate(tmp_path, [linear_trips([0.5] * 6)])
    lines = (tmp_path / "offset_trips.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(["2"] + lines[1:] + lines[1:4]) + "\n")
    run = subprocess.run(["vvp", "-n", "offset_bench.vvp", "+trips=short.txt"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert "ends inside sample 1" in run.stdout
    with pytest.raises(BenchError, match="failed 1 of"):
        offset.parse_calibration(run.stdout, 2)


# the trip deck's per-slicer codes and loads

def test_slicer_bank_with_own_trims_and_lane_loads():
    subcircuit, instance = tables.slicer_bank(own_trims=True, lane_loads=True)
    lines = subcircuit.splitlines()
    slicers = [line.split() for line in lines if line.startswith("Xslicer")]
    assert [words[0] for words in slicers] == [f"Xslicer{slicer}" for slicer in range(6)]
    assert [words[8:15] for words in slicers][3] == [f"trim3_{bit}" for bit in range(6, -1, -1)]
    assert instance.split()[0] == "Xlane" and len(instance.split()) == len(lines[0].split())
    assert "Croute_d2 q2 vss {0.2f*10*wire*cfac}" in lines and "Clocal_db2 qb2 vss {0.15f*wire*cfac}" in lines
    assert sum(line.startswith("Ndemux_") for line in lines) == 12


def test_slicer_trips_at_a_code_a_slicer_start_at_their_own_points(tmp_path, monkeypatch):
    decks = {}

    def fake_run(corner, name, body, **options):
        decks[name] = body
        return "ANALYSIS_END"

    monkeypatch.setattr(tables, "run_ngspice", fake_run)
    monkeypatch.setattr(tables, "trim_common_mode", lambda corner: 0.35)
    monkeypatch.setattr(tables, "read_wrdata", lambda path, names, stop=None: {})
    monkeypatch.setattr(tables, "slicer_trips", lambda waves, start, vdd, tests: (
        np.full(6, start), np.full(6, start - 0.6 * MV), np.full(6, start + 0.6 * MV)))
    starts = np.array([-4.0, -2.0, 0.0, 1.0, 3.0, 30.0]) * MV
    codes = [9, 63, 64, 65, 100, 127]
    mean, after_zero, after_one = tables.measure_slicer_trips(fake_corner(tmp_path), codes, starts=starts,
                                                              steps=offset.RESIDUAL_STEPS, lane_loads=True)
    assert mean == pytest.approx(starts)
    assert after_one - after_zero == pytest.approx(np.full(6, 1.2 * MV))
    deck = decks["slicer_trips"].splitlines()
    for slicer, code in enumerate(codes):
        for bit in range(7):
            level = 0.7 if (code >> bit) & 1 else 0
            assert f"Vtrim{slicer}_{bit} trim{slicer}_{bit} 0 {level}" in deck
    assert any(line.startswith("Bin5 in5 0 V = 0.03 +") for line in deck)
    assert not any(line.startswith("Cq") for line in deck)
    with pytest.raises(BenchError, match="5 trim codes"):
        tables.measure_slicer_trips(fake_corner(tmp_path), codes[:5])
    with pytest.raises(BenchError, match="not in 0 to 127"):
        tables.measure_slicer_trips(fake_corner(tmp_path), codes[:5] + [128])


def test_searches_reach_and_resolve_as_stated():
    def reach(steps):
        return sum(steps[:-1])

    assert reach(offset.RAW_STEPS) == pytest.approx(127.5 * MV)
    assert reach(offset.RESIDUAL_STEPS) == pytest.approx(31.5 * MV)
    assert offset.RAW_STEPS[-2] == pytest.approx(0.5 * MV) and offset.RESIDUAL_STEPS[-2] == pytest.approx(0.5 * MV)


# the bench from end to end on made-up slicers

def test_bench_figures_from_made_up_slicers(tmp_path, monkeypatch, capsys):
    raw = {1: np.array([10.5, -10.5, 0.5, -0.5, 70.0, -70.0]) * MV,
           2: np.array([3.2, -3.2, 20.7, -20.7, 1.3, -1.3]) * MV}
    calls = []

    def fake_trim(corner):
        codes = np.array([0, 63, 64, 127])
        trips = (codes - 64) * MV + 5 * MV
        return codes, trips - 0.6 * MV, trips + 0.6 * MV, 0.35

    def fake_trips(corner, code, starts=None, steps=None, lane_loads=False):
        calls.append((corner.seed, code, steps, lane_loads))
        if starts is None:
            return raw[corner.seed], raw[corner.seed], raw[corner.seed]
        trimmed = np.asarray(starts) + 0.2 * MV
        return trimmed, trimmed, trimmed

    monkeypatch.setattr(tables, "measure_trim", fake_trim)
    monkeypatch.setattr(tables, "measure_slicer_trips", fake_trips)
    figures = offset.bench_offset(replace(fake_corner(tmp_path), seed=7), seeds=[1, 2])

    # Seed 1 ends at -0.5 mV on slicers 0 to 3, 6 mV at code 0 on slicer 4 and -7 mV at code 127 on slicer 5.
    # Seed 2 gets codes 60, 67, 43, 84, 62 and 65 and ends 0.2 to 0.8 mV below 0.
    assert figures["seeds"] == 2 and figures["draws"] == 12
    assert figures["raw_mv"] == pytest.approx(70.0) and figures["raw_worst_mv"] == pytest.approx(70.0)
    assert (figures["raw_worst_seed"], figures["raw_worst_slicer"]) == (1, 4)
    assert figures["trimmed_worst_mv"] == pytest.approx(-6.8)
    assert figures["trimmed_mv"] == pytest.approx(6.8)
    assert (figures["trimmed_worst_seed"], figures["trimmed_worst_slicer"]) == (1, 5)
    assert figures["cal_fail_slicers"] == 2
    assert figures["model_miss_mv"] == pytest.approx(0.2)
    assert figures["trim_step_min_mv"] == pytest.approx(1.0) and figures["trim_step_max_mv"] == pytest.approx(1.0)
    assert figures["trim_range_low_mv"] == pytest.approx(-64.0)
    assert figures["trim_range_high_mv"] == pytest.approx(63.0)
    rows = [line.split() for line in (tmp_path / "offsets.txt").read_text().splitlines()[1:]]
    assert [int(row[3]) for row in rows] == [53, 74, 63, 64, 0, 127, 60, 67, 43, 84, 62, 65]
    assert float(rows[4][5]) == pytest.approx(6.0) and float(rows[5][5]) == pytest.approx(-7.0)

    assert [call[0] for call in calls] == [1, 2, 1, 2]
    assert calls[0][1] == 64 and calls[0][2] == offset.RAW_STEPS
    assert calls[2][1] == [53, 74, 63, 64, 0, 127] and calls[2][2] == offset.RESIDUAL_STEPS
    assert all(call[3] for call in calls)
    printed = capsys.readouterr().out
    assert "trimmed_mv = 6.8000" in printed and "draws = 12" in printed
