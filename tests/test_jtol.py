"""Known answers for the jitter-tolerance search, on a stand-in with a known tolerance curve."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import jtol  # noqa: E402
from lib.common import BenchError  # noqa: E402


def slew_limited(hz):
    """A loop that tracks 2.5 UIpp at 2 MHz and falls as 1/f to an eye of 0.4 UIpp."""
    return 0.4 + 2.1 * 2e6 / hz


class StandIn:
    """Errors once the amplitude passes the curve, or a seed's own curve; a sweep reports where that first
    happened."""

    def __init__(self, curve, steps=400, by_seed=None):
        self.curve = curve
        self.steps = steps
        self.by_seed = by_seed or {}
        self.calls = []

    def __call__(self, hz, uipp, words, hz_end, uipp_end, seed):
        self.calls.append((hz, uipp, words, hz_end, uipp_end, seed))
        curve = self.by_seed.get(seed, self.curve)
        for step in range(self.steps + 1):
            fraction = step / self.steps
            amplitude = uipp + (uipp_end - uipp) * fraction
            frequency = hz * (hz_end / hz) ** fraction
            if amplitude > curve(frequency):
                return jtol.Trial(words, 16 * words, 10, amplitude, frequency, 99.0, 5.0, seed)
        return jtol.Trial(words, 16 * words, 0, None, None, 10.0 * max(uipp, uipp_end), 5.0, seed)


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
    assert fixed and all(words == math.ceil(10 / 1e6 / 2e-9) for _, _, words, _, _, _ in fixed)
    stand_in = StandIn(slew_limited)
    jtol.Search(stand_in).narrow(100e6, 0.5)
    assert all(words == jtol.TRIAL_WORDS for _, _, words, _, _, _ in stand_in.calls)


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


# seeds

def test_a_trial_that_holds_runs_every_seed_in_turn():
    stand_in = StandIn(slew_limited)
    search = jtol.Search(stand_in)
    held, _ = search.holds(2e6, 1.0)
    assert held and [call[5] for call in stand_in.calls] == list(jtol.SEEDS)
    assert len(jtol.SEEDS) >= 4 and (search.trials, search.runs) == (1, len(jtol.SEEDS))
    assert search.symbols == sum(16 * call[2] for call in stand_in.calls)


def test_a_trial_that_fails_on_the_fourth_seed_alone_fails():
    fourth = jtol.SEEDS[3]
    stand_in = StandIn(slew_limited, by_seed={fourth: lambda hz: 0.5})
    search = jtol.Search(stand_in)
    held, _ = search.holds(2e6, 1.0)
    assert not held and [call[5] for call in stand_in.calls] == list(jtol.SEEDS[:4])
    result = search.narrow(2e6, 1.0)
    assert result.uipp <= 0.5 < result.failing_uipp


def test_the_first_seed_that_errs_ends_the_trial():
    second = jtol.SEEDS[1]
    stand_in = StandIn(slew_limited, by_seed={second: lambda hz: 0.5})
    result = jtol.Search(stand_in).trial(2e6, 1.0, 2500)
    assert [call[5] for call in stand_in.calls] == list(jtol.SEEDS[:2])
    assert result.errors and result.prbs31_seed == second and result.seeds == 2


@pytest.mark.parametrize("seeds", [jtol.SEEDS[:3], (1, 2, 3, 3), (1, 2, 3, 0), (1, 2, 3, 1 << 31)])
def test_fewer_than_four_different_seeds_are_refused(seeds):
    with pytest.raises(BenchError, match="seeds"):
        jtol.Search(StandIn(slew_limited), seeds=seeds)


def test_tolerance_needs_a_ramp_at_its_frequency():
    with pytest.raises(BenchError, match="not a ramp frequency"):
        jtol.Search(StandIn(slew_limited)).tolerance(3e6, {2e6: 1.0}, [])


# log parsing

GOOD = """lane_model: tables from t
TRAINED reached=1 words=1355 code=54
JITTER rj_ps=1.000 rj_seed=715806037 q_ps=6.000 prbs31_seed=2aaa5555
TRIAL words=2500 symbols=40000 errors=3 first_error_word=118 first_error_uipp=3.0000 first_error_hz=2e+06 peak_error_ps=79.339 rest_peak_ps=14.229
VERDICT model_bench job=trial checks=4 failed=0
"""


def test_a_trial_log_is_read():
    trial = jtol.parse_trial(GOOD)
    assert (trial.words, trial.symbols, trial.errors) == (2500, 40000, 3)
    assert trial.first_error_uipp == 3.0 and trial.first_error_hz == 2e6 and trial.peak_error_ps == 79.339
    assert (trial.prbs31_seed, trial.rj_ps, trial.q_ps) == (0x2AAA5555, 1.0, 6.0)
    clean = GOOD.replace("errors=3 first_error_word=118", "errors=0 first_error_word=-1")
    assert jtol.parse_trial(clean).first_error_uipp is None


@pytest.mark.parametrize("broken, message", [
    (GOOD.replace("peak_error_ps=79.339", "peak_error_ps=7x.339"), "0 TRIAL lines"),
    (GOOD.replace("TRIAL", "TRAIL"), "0 TRIAL lines"),
    (GOOD + GOOD.splitlines()[3] + "\n", "2 TRIAL lines"),
    (GOOD.replace("failed=0", "failed=1") + "FAIL 10: training ended\n", "failed 1 checks"),
    (GOOD.replace("VERDICT model_bench job=trial", "VERDICT model_bench job=rest"), "no verdict"),
    (GOOD.replace("first_error_word=118", "first_error_word=-1"), "disagree"),
    (GOOD.replace("JITTER", "JITTERS"), "0 JITTER lines"),
    (GOOD.replace("rj_ps=1.000", "rj_ps=0.000"), "0.0 ps rms"),
    (GOOD.replace("rj_ps=1.000", "rj_ps=2.000"), "2.0 ps rms"),
    (GOOD.replace("q_ps=6.000", "q_ps=0.000"), "0.0 ps allowance"),
    ("", "0 TRIAL lines"),
])
def test_a_garbled_or_failed_trial_log_is_refused(broken, message):
    with pytest.raises(BenchError, match=message):
        jtol.parse_trial(broken)
