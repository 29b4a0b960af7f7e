"""Known answers for the CTLE bench's peaking and the CTLE's level spacings."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import ctle as ctle_bench  # noqa: E402
from characterise import ctle_levels_bench as levels_bench  # noqa: E402
from lib.common import BenchError  # noqa: E402


def ctle(frequency, zero=1.8e9, poles=(8e9, 11e9), dc=1.35):
    """One zero and two poles: peaking is the zero's lift less the poles' roll-off."""
    s = 2j * np.pi * frequency
    return np.abs(dc * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1]))))


def test_peaking_of_a_known_response():
    frequency = np.logspace(7, np.log10(60e9), 400)
    gain = ctle(frequency)
    figures = ctle_bench.peaking(frequency, gain)
    fine = np.logspace(9, 10.5, 200000)
    expected = 20 * np.log10(ctle(fine).max() / ctle(np.array([1e7]))[0])
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.02)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(1.35), abs=0.01)
    assert figures["peak_ghz"] * 1e9 == pytest.approx(fine[np.argmax(ctle(fine))], rel=0.05)
    # a decade more zero frequency takes most of the peaking away
    assert ctle_bench.peaking(frequency, ctle(frequency, zero=18e9))["peaking_db"] < expected - 4


@pytest.mark.parametrize("broken, message", [
    (lambda f, g: (f[:5], g[:5]), "missing or garbled"),
    (lambda f, g: (f, np.where(f > 1e9, np.nan, g)), "missing or garbled"),
    (lambda f, g: (f[::-1], g), "do not rise"),
    (lambda f, g: (f[f < 3e9], g[f < 3e9]), "still rises"),
])
def test_a_broken_ac_response_is_refused(broken, message):
    frequency = np.logspace(7, np.log10(60e9), 400)
    with pytest.raises(BenchError, match=message):
        ctle_bench.peaking(*broken(frequency, ctle(frequency)))


# ---------------------------------------------------------------- level spacings

def levels(outputs, pads=(0.377, 0.538, 0.700), symbols=(-1, 0, 1)):
    return [[symbol, pad, output] for symbol, pad, output in zip(symbols, pads, outputs)]


def test_spacings_of_known_levels():
    figures = levels_bench.level_spacings(levels([-0.100, 0.0, 0.120]))
    assert figures["upper_spacing_mv"] == pytest.approx(120, abs=1e-9)
    assert figures["lower_spacing_mv"] == pytest.approx(100, abs=1e-9)
    assert figures["spacing_mismatch_pct"] == pytest.approx(100 * 20 / 110)


def test_a_larger_lower_spacing_gives_a_negative_mismatch():
    figures = levels_bench.level_spacings(levels([-0.120, 0.0, 0.100]))
    assert figures["upper_spacing_mv"] == pytest.approx(100)
    assert figures["lower_spacing_mv"] == pytest.approx(120)
    assert figures["spacing_mismatch_pct"] == pytest.approx(-100 * 20 / 110)


def test_an_offset_does_not_move_the_spacings():
    shifted = levels_bench.level_spacings(levels([0.030, 0.130, 0.250]))
    assert shifted == pytest.approx(levels_bench.level_spacings(levels([-0.100, 0.0, 0.120])))


@pytest.mark.parametrize("rows, message", [
    (levels([-0.1, 0.0])[:2], "missing or garbled"),
    ([], "missing or garbled"),
    (levels([-0.1, float("nan"), 0.12]), "missing or garbled"),
    (levels([-0.1, 0.0, 0.12], symbols=(1, 0, -1)), "symbols"),
    (levels([-0.1, 0.0, 0.12], pads=(0.700, 0.538, 0.377)), "pad does not rise"),
    (levels([0.12, 0.0, -0.1]), "does not rise"),
    (levels([-0.1, 0.0, 0.0]), "does not rise"),
])
def test_broken_level_rows_are_refused(rows, message):
    with pytest.raises(BenchError, match=message):
        levels_bench.level_spacings(rows)


# ---------------------------------------------------------------- the code nearest the mid level

def vref_of(codes, base=0.504, step=1.1e-3):
    return base + step * np.asarray(codes, float)


def test_the_nearest_code_of_a_window():
    codes = list(range(28, 35))
    vref = vref_of(codes)
    assert levels_bench.window_nearest_code(codes, vref, vref[3] + 0.4e-3) == 31
    assert levels_bench.window_nearest_code(codes, vref, vref[3] - 0.4e-3) == 31
    assert levels_bench.window_nearest_code(codes, vref, vref[3] + 0.7e-3) == 32
    # halfway between two codes goes to the lower one
    assert levels_bench.window_nearest_code(codes, vref, (vref[3] + vref[4]) / 2) == 31


def test_the_ends_of_the_range_are_codes_of_their_own():
    assert levels_bench.window_nearest_code(range(0, 7), vref_of(range(0, 7)), 0.504 - 0.5e-3) == 0
    assert levels_bench.window_nearest_code(range(57, 64), vref_of(range(57, 64)), vref_of(63) + 0.5e-3) == 63


@pytest.mark.parametrize("codes, level, message", [
    (range(28, 35), vref_of(28) - 0.2e-3, "edge"),
    (range(28, 35), vref_of(34) + 0.2e-3, "edge"),
    (range(0, 7), 0.504 - 1.5e-3, "below vref's range"),
    (range(57, 64), vref_of(63) + 1.5e-3, "above vref's range"),
    (range(28, 35), float("nan"), "not a number"),
])
def test_a_level_outside_the_window_is_refused(codes, level, message):
    with pytest.raises(BenchError, match=message):
        levels_bench.window_nearest_code(codes, vref_of(codes), level)


@pytest.mark.parametrize("codes, vref, message", [
    ([30], [0.537], "missing or garbled"),
    (range(28, 35), vref_of(range(28, 34)), "missing or garbled"),
    (range(28, 35), np.where(np.arange(7) == 2, np.nan, vref_of(range(28, 35))), "missing or garbled"),
    ([28, 29, 31, 32], vref_of([28, 29, 31, 32]), "not consecutive"),
    (range(60, 66), vref_of(range(60, 66)), "not consecutive"),
    (range(28, 35), vref_of(range(28, 35))[::-1], "does not rise"),
])
def test_a_broken_window_is_refused(codes, vref, message):
    with pytest.raises(BenchError, match=message):
        levels_bench.window_nearest_code(list(codes), vref, 0.538)


def test_the_levels_bench_writes_its_figures_or_fails_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(levels_bench.hand_corner, "corner_at",
                        lambda name, folder, wire: type("Corner", (), {"seed": None})())
    monkeypatch.setattr(levels_bench, "measure_level_spacings",
                        lambda corner: {"upper_spacing_mv": 200.0, "lower_spacing_mv": 180.0,
                                        "spacing_mismatch_pct": 10.53})
    assert levels_bench.main([str(tmp_path), "--corner", "tt", "--wire", "2"]) == 0
    text = (tmp_path / "figures.txt").read_text()
    assert "upper_spacing_mv = 200\n" in text and "cpu_seconds = " in text

    def refuse(corner):
        raise BenchError("the pad's mid level 161.6 mV lies outside 350.0 to 700.0 mV")
    monkeypatch.setattr(levels_bench, "measure_level_spacings", refuse)
    assert levels_bench.main([str(tmp_path), "--corner", "tt", "--wire", "1"]) == 1
    assert not (tmp_path / "figures.txt").exists()
    assert capsys.readouterr().err.strip().count("\n") == 0
