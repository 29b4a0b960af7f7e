"""Known answers for the model bench's own reading of its runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model_bench  # noqa: E402
from common import BenchError  # noqa: E402


def ctle(frequency, zero=1.8e9, poles=(8e9, 11e9), dc=1.35):
    """One zero and two poles: peaking is the zero's lift less the poles' roll-off."""
    s = 2j * np.pi * frequency
    return np.abs(dc * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1]))))


def test_peaking_of_a_known_response():
    frequency = np.logspace(7, np.log10(60e9), 400)
    gain = ctle(frequency)
    figures = model_bench.peaking(frequency, gain)
    fine = np.logspace(9, 10.5, 200000)
    expected = 20 * np.log10(ctle(fine).max() / ctle(np.array([1e7]))[0])
    assert figures["ctle_peaking_db"] == pytest.approx(expected, abs=0.02)
    assert figures["ctle_dc_gain_db"] == pytest.approx(20 * np.log10(1.35), abs=0.01)
    assert figures["ctle_peak_ghz"] * 1e9 == pytest.approx(fine[np.argmax(ctle(fine))], rel=0.05)
    # a decade more zero frequency takes most of the peaking away
    assert model_bench.peaking(frequency, ctle(frequency, zero=18e9))["ctle_peaking_db"] < expected - 4


@pytest.mark.parametrize("broken, message", [
    (lambda f, g: (f[:5], g[:5]), "missing or garbled"),
    (lambda f, g: (f, np.where(f > 1e9, np.nan, g)), "missing or garbled"),
    (lambda f, g: (f[::-1], g), "do not rise"),
    (lambda f, g: (f[f < 3e9], g[f < 3e9]), "still rises"),
])
def test_a_broken_ac_response_is_refused(broken, message):
    frequency = np.logspace(7, np.log10(60e9), 400)
    with pytest.raises(BenchError, match=message):
        model_bench.peaking(*broken(frequency, ctle(frequency)))


TRAINED = ("TRAINED reached=1 words=1355 code=54 vref_code=43 scale=7 flags=0 cal_fail=0 trim0=57 trim1=60 trim2=55 "
           "trim3=57 trim4=57 trim5=57 residual0_mv=-0.588 residual1_mv=-1.2 residual2_mv=0.3 residual3_mv=-0.588 "
           "residual4_mv=-0.588 residual5_mv=-0.588 vref_error_mv=-0.672")
LOG = f"lane_model: tables\n{TRAINED}\nREST words=2000 symbols=32000 errors=0 peak_error_ps=14.178 " \
      "ckd_phase_ps=15.190 ckdb_phase_ps=16.813 code_low=-4 code_high=1\nsymbols simulated: 57212\n" \
      "VERDICT model_bench job=rest checks=2 failed=0\n"


def test_a_rest_log_is_read():
    model_bench.verdict(LOG, "rest")
    trained = model_bench.parse_trained(LOG)
    assert trained["trim1"] == 60 and trained["residual1_mv"] == -1.2 and trained["vref_code"] == 43
    rest = model_bench.parse_one(model_bench.REST, LOG, "REST")
    assert rest[3] == 14.178 and rest[6:] == [-4, 1]


@pytest.mark.parametrize("broken, message", [
    (LOG.replace("trim3=57 ", ""), "TRAINED line holds"),
    (LOG.replace("trim3=57", "trim3=5x7"), "cannot be read"),
    (LOG + TRAINED + "\n", "2 TRAINED lines"),
])
def test_a_garbled_training_line_is_refused(broken, message):
    with pytest.raises(BenchError, match=message):
        model_bench.parse_trained(broken)


def test_a_failed_or_foreign_verdict_is_refused():
    failing = LOG.replace("failed=0", "failed=2") + "FAIL 9: training ended\nFAIL 10: no data\n"
    assert model_bench.verdict(failing, "rest") == (2, "FAIL 9: training ended")
    assert model_bench.verdict(LOG, "rest") == (0, "")
    with pytest.raises(BenchError, match="failed 2 checks: FAIL 9: training"):
        model_bench.passed(failing, "rest")
    with pytest.raises(BenchError, match="counts 1 failed checks but prints none"):
        model_bench.verdict(LOG.replace("failed=0", "failed=1"), "rest")
    with pytest.raises(BenchError, match="no verdict"):
        model_bench.verdict(LOG, "longrun")
    with pytest.raises(BenchError, match="0 REST lines"):
        model_bench.parse_one(model_bench.REST, LOG.replace("code_high=1", "code_high=x"), "REST")


def test_a_lane_that_does_not_train_still_prints_its_peaking(tmp_path, monkeypatch, capsys):
    untrained = LOG.replace("reached=1", "reached=0").replace("failed=0", "failed=1") + "FAIL 7: training ended\n"
    untrained = "\n".join(line for line in untrained.splitlines() if not line.startswith("REST"))

    class Untrained:
        def __init__(self, folder, table_folder):
            self.runs = []

        def run(self, job, name, **settings):
            self.runs.append(job)
            if job != "rest":
                raise AssertionError(f"the bench ran the {job} job on a lane that did not train")
            return untrained

    class Corner:
        name = "tt"
        folder = tmp_path
        seed = None

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder: {"pulse_peak_mv": 100.0})
    monkeypatch.setattr(model_bench, "measure_ctle_ac", lambda corner: {"ctle_peaking_db": 0.68})
    monkeypatch.setattr(model_bench, "Model", Untrained)
    figures = model_bench.bench_model(Corner())
    printed = capsys.readouterr()
    assert "ctle_peaking_db = 0.68" in printed.out and "train_reached = 0" in printed.out
    assert "rest_failed_checks = 1" in printed.out
    assert not any(name.startswith(("jtol", "loop_error", "longrun")) for name in figures)
    assert "FAIL 7: training ended" in printed.err


def test_a_trained_lane_whose_rest_run_prints_no_rest_line_fails(tmp_path, monkeypatch):
    class Trained:
        def __init__(self, folder, table_folder):
            pass

        def run(self, job, name, **settings):
            return "\n".join(line for line in LOG.splitlines() if not line.startswith("REST"))

    class Corner:
        name = "tt"
        folder = tmp_path
        seed = None

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder: {})
    monkeypatch.setattr(model_bench, "measure_ctle_ac", lambda corner: {"ctle_peaking_db": 7.1})
    monkeypatch.setattr(model_bench, "Model", Trained)
    with pytest.raises(BenchError, match="0 REST lines"):
        model_bench.bench_model(Corner())
