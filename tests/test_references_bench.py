"""Known answers for the references' block bench."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import BenchError  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / "characterise" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("references_bench")
VDDQ = 0.7


def ramp(first=0.5046, step=1.1e-3):
    return first + step * np.arange(64)


# ---------------------------------------------------------------- vref against code

def test_vref_figures_of_a_known_ramp():
    vref = ramp()
    vref[40:] += 0.2e-3
    figures = bench.vref_figures(vref, VDDQ)
    assert figures["vref_code0_vddq_pct"] == pytest.approx(100 * 0.5046 / VDDQ)
    assert figures["vref_code63_vddq_pct"] == pytest.approx(100 * (0.5046 + 63 * 1.1e-3 + 0.2e-3) / VDDQ)
    assert figures["vref_step_min_mv"] == pytest.approx(1.1)
    assert figures["vref_step_max_mv"] == pytest.approx(1.3)
    assert figures["vref_monotonic"] == 1


@pytest.mark.parametrize("small, large", [(10, 50), (50, 10)])
def test_smallest_and_largest_steps_in_either_order(small, large):
    vref = ramp()
    vref[small + 1:] -= 0.4e-3
    vref[large + 1:] += 0.6e-3
    figures = bench.vref_figures(vref, VDDQ)
    assert figures["vref_step_min_mv"] == pytest.approx(0.7)
    assert figures["vref_step_max_mv"] == pytest.approx(1.7)


def test_a_step_down_is_not_monotonic():
    vref = ramp()
    vref[32:] -= 1.5e-3
    figures = bench.vref_figures(vref, VDDQ)
    assert figures["vref_monotonic"] == 0
    assert figures["vref_step_min_mv"] == pytest.approx(-0.4)


@pytest.mark.parametrize("vref, vddq, message", [
    (ramp()[:63], VDDQ, "64 finite"),
    (np.where(np.arange(64) == 7, np.nan, ramp()), VDDQ, "64 finite"),
    (ramp(), 0.0, "VDDQ"),
])
def test_a_broken_vref_table_is_refused(vref, vddq, message):
    with pytest.raises(BenchError, match=message):
        bench.vref_figures(vref, vddq)


def test_trained_code_is_the_nearest():
    vref = ramp()
    assert bench.trained_code(vref, vref[31] + 0.3e-3) == 31
    assert bench.trained_code(vref, vref[31] + 0.8e-3) == 32


def test_trained_code_where_vref_falls_back():
    vref = ramp()
    vref[32:] -= 1.5e-3
    # code 32 now lies 0.4 mV below code 31
    assert bench.trained_code(vref, vref[31] - 0.3e-3) == 32
    assert bench.trained_code(vref, vref[31] + 0.1e-3) == 31


@pytest.mark.parametrize("vref, mid", [(ramp()[:60], 0.538), (ramp(), float("nan")),
                                       (np.where(np.arange(64) == 3, np.nan, ramp()), 0.538)])
def test_a_broken_training_input_is_refused(vref, mid):
    with pytest.raises(BenchError):
        bench.trained_code(vref, mid)


# ---------------------------------------------------------------- the deck's points

SETTINGS = [(30, 9, 0), (31, 9, 0), (31, 9, 1)]


def rows(own=(110e-6, 112e-6, 111e-6), whole=(600e-6, 610e-6, 605e-6)):
    return [[code, scale, zero, 0.537 + 1.1e-3 * index, 0.12 * (1 - zero), power, total]
            for index, ((code, scale, zero), power, total) in enumerate(zip(SETTINGS, own, whole))]


def test_points_in_order():
    vref, threshold, own = bench.checked_points(rows(), SETTINGS, "deck")
    assert vref == pytest.approx([0.537, 0.5381, 0.5392])
    assert threshold == pytest.approx([0.12, 0.12, 0.0])
    assert own == pytest.approx([110e-6, 112e-6, 111e-6])


@pytest.mark.parametrize("broken, message", [
    (rows()[:2], "not its 3 settings"),
    (rows()[::-1], "not its 3 settings"),
    ([row[:6] for row in rows()], "garbled"),
    ([], "garbled"),
    ([[*row[:3], float("nan"), *row[4:]] for row in rows()], "garbled"),
    (rows(whole=(600e-6, 2.0e6, 605e-6)), "scale 9, zero 0 draws"),
    (rows(whole=(600e-6, 610e-6, 1e-6)), "zero 1 draws"),
    (rows(own=(110e-6, -1e-9, 111e-6)), "scale 9, zero 0 draws"),
])
def test_broken_points_are_refused(broken, message):
    with pytest.raises(BenchError, match=message):
        bench.checked_points(broken, SETTINGS, "deck")


# ---------------------------------------------------------------- the deck's supplies

class Corner:
    vdd = 0.7
    vddq = 0.7


def test_the_references_get_their_own_supplies():
    lines = ["Vvdd avdd 0 0.7", "Xref avddq vref vthp vthn c5 c4 c3 c2 c1 c0 s3 s2 s1 s0 zero vbn avdd 0 references"]
    moved = bench.own_supplies(lines, Corner())
    assert moved[1].split()[1] == "ref_vddq" and moved[1].split()[-3] == "ref_vdd"
    assert "Vref_vdd ref_vdd 0 0.7" in moved and "Vref_vddq ref_vddq 0 0.7" in moved


@pytest.mark.parametrize("lines", [
    ["Vvdd avdd 0 0.7"],
    ["Xref vddq vref vthp vthn zero vbn avdd 0 references"],
    ["Xref avddq vref vthp vthn zero vbn avdd 0 references"] * 2,
])
def test_references_placed_otherwise_are_refused(lines):
    with pytest.raises(BenchError):
        bench.own_supplies(lines, Corner())


def test_a_failed_run_writes_no_figures(tmp_path, capsys):
    (tmp_path / "figures.txt").write_text("power_uw = 1\n")
    assert bench.main([str(tmp_path), "--corner", "tt", "--wire", "0"]) == 1
    assert not (tmp_path / "figures.txt").exists()
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "wire-load factor" in error
