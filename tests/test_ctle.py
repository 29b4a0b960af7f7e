"""Known answers for the CTLE bench's peaking."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import ctle as ctle_bench  # noqa: E402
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
