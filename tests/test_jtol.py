"""Known answers for the jitter-tolerance search, on a stand-in with a known tolerance curve."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import jtol  # noqa: E402
from common import BenchError  # noqa: E402


def slew_limited(hz):
    """A loop that tracks 2.5 UIpp at 2 MHz and falls as 1/f to an eye of 0.4 UIpp."""
    return 0.4 + 2.1 * 2e6 / hz


class StandIn:
    """Errors once the amplitude passes the curve; a sweep reports where that first happened."""

    def __init__(self, curve, steps=400):
        self.curve = curve
        self.steps = steps
        self.calls = []

    def __call__(self, hz, uipp, words, hz_end, uipp_end):
        self.calls.append((hz, uipp, words, hz_end, uipp_end))
        for step in range(self.steps + 1):
            fraction = step / self.steps
            amplitude = uipp + (uipp_end - uipp) * fraction
            frequency = hz * (hz_end / hz) ** fraction
            if amplitude > self.curve(frequency):
                return jtol.Trial(words, 16 * words, 10, amplitude, frequency, 99.0, 5.0)
        return jtol.Trial(words, 16 * words, 0, None, None, 10.0 * max(uipp, uipp_end), 5.0)


@pytest.mark.parametrize("hz", [2e6, 100e6])
def test_narrowing_finds_the_known_tolerance(hz):
    search = jtol.Search(StandIn(slew_limited))
    ramps, dips = search.curve()
    result = search.tolerance(hz, ramps, dips)
    assert result.uipp <= slew_limited(hz) < result.failing_uipp
    assert result.failing_uipp - result.uipp <= jtol.RESOLUTION_UIPP
    assert result.ramp_uipp == pytest.approx(slew_limited(hz), abs=jtol.CEILING_UIPP / 400 + 1e-9)


def test_a_factor_of_two_is_seen():
    search = jtol.Search(StandIn(lambda hz: 2 * slew_limited(hz)))
    result = search.narrow(2e6, 1.0)
    assert result.uipp == pytest.approx(2 * slew_limited(2e6), abs=jtol.RESOLUTION_UIPP)


def test_fixed_trials_last_ten_periods_and_at_least_the_minimum():
    stand_in = StandIn(slew_limited)
    jtol.Search(stand_in).narrow(1e6, 3.0)
    fixed = [call for call in stand_in.calls if call[0] == call[3] and call[1] == call[4]]
    assert fixed and all(words == math.ceil(10 / 1e6 / 2e-9) for _, _, words, _, _ in fixed)
    stand_in = StandIn(slew_limited)
    jtol.Search(stand_in).narrow(100e6, 0.5)
    assert all(words == jtol.TRIAL_WORDS for _, _, words, _, _ in stand_in.calls)


def test_a_start_that_holds_or_fails_is_widened_both_ways():
    for start in (0.05, 7.0):
        result = jtol.Search(StandIn(slew_limited)).narrow(2e6, start)
        assert result.uipp <= slew_limited(2e6) < result.failing_uipp


def test_no_error_up_to_the_ceiling_is_reported_as_the_ceiling():
    search = jtol.Search(StandIn(lambda hz: 100.0))
    ramps, dips = search.curve([1e6, 2e6])
    assert ramps == {1e6: None, 2e6: None} and dips == []
    result = search.tolerance(2e6, ramps, dips)
    assert result.at_ceiling and result.uipp == jtol.CEILING_UIPP


def test_no_tolerance_at_all_is_zero():
    result = jtol.Search(StandIn(lambda hz: 0.0)).narrow(2e6, 1.0)
    assert result.uipp == 0.0 and not result.at_ceiling


def dip(centre):
    """A notch near one frequency, deeper than the curve at either neighbouring grid frequency."""
    return lambda hz: 0.3 if abs(math.log(hz / centre)) < 0.1 else slew_limited(hz)


@pytest.mark.parametrize("centre", [3e6, 30e6])
def test_a_chirp_finds_a_notch_between_grid_points_wherever_it_sits(centre):
    search = jtol.Search(StandIn(dip(centre)))
    ramps, dips = search.curve()
    assert len(dips) == 1
    found, level = dips[0]
    assert abs(math.log(found / centre)) < 0.1 and level < slew_limited(found)


def test_the_lowest_first_error_starts_the_narrowing_in_either_order():
    for dips in ([(2.5e6, 0.9), (1.5e6, 0.7)], [(1.5e6, 0.7), (2.5e6, 0.9)]):
        stand_in = StandIn(slew_limited)
        search = jtol.Search(stand_in)
        result = search.tolerance(2e6, {2e6: 3.0}, dips)
        assert stand_in.calls[0][1] == pytest.approx(0.7)
        assert result.uipp <= slew_limited(2e6) < result.failing_uipp


def test_tolerance_needs_a_ramp_at_its_frequency():
    with pytest.raises(BenchError, match="not a ramp frequency"):
        jtol.Search(StandIn(slew_limited)).tolerance(3e6, {2e6: 1.0}, [])


# log parsing

GOOD = """lane_model: tables from t
TRAINED reached=1 words=1355 code=54
TRIAL words=2500 symbols=40000 errors=3 first_error_word=118 first_error_uipp=3.0000 first_error_hz=2e+06 peak_error_ps=79.339 rest_peak_ps=14.229
VERDICT model_bench job=trial checks=4 failed=0
"""


def test_a_trial_log_is_read():
    trial = jtol.parse_trial(GOOD)
    assert (trial.words, trial.symbols, trial.errors) == (2500, 40000, 3)
    assert trial.first_error_uipp == 3.0 and trial.first_error_hz == 2e6 and trial.peak_error_ps == 79.339
    clean = GOOD.replace("errors=3 first_error_word=118", "errors=0 first_error_word=-1")
    assert jtol.parse_trial(clean).first_error_uipp is None


@pytest.mark.parametrize("broken, message", [
    (GOOD.replace("peak_error_ps=79.339", "peak_error_ps=7x.339"), "0 TRIAL lines"),
    (GOOD.replace("TRIAL", "TRAIL"), "0 TRIAL lines"),
    (GOOD + GOOD.splitlines()[2] + "\n", "2 TRIAL lines"),
    (GOOD.replace("failed=0", "failed=1") + "FAIL 10: training ended\n", "failed 1 checks"),
    (GOOD.replace("VERDICT model_bench job=trial", "VERDICT model_bench job=rest"), "no verdict"),
    (GOOD.replace("first_error_word=118", "first_error_word=-1"), "disagree"),
    ("", "0 TRIAL lines"),
])
def test_a_garbled_or_failed_trial_log_is_refused(broken, message):
    with pytest.raises(BenchError, match=message):
        jtol.parse_trial(broken)
