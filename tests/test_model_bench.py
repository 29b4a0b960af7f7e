"""Known answers for the model bench's own reading of its runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import model as model_bench  # noqa: E402
from lib.common import BenchError  # noqa: E402


TRAINED = ("TRAINED reached=1 words=1355 code=54 vref_code=43 scale=7 flags=0 cal_fail=0 trim0=57 trim1=60 trim2=55 "
           "trim3=57 trim4=57 trim5=57 residual0_mv=-0.588 residual1_mv=-1.2 residual2_mv=0.3 residual3_mv=-0.588 "
           "residual4_mv=-0.588 residual5_mv=-0.588 vref_error_mv=-0.672")
LOG = f"lane_model: tables\n{TRAINED}\nJITTER rj_ps=1.000 rj_seed=1 q_ps=6.000 prbs31_seed=2aaa5555\nREST words=2000 symbols=32000 errors=0 peak_error_ps=14.178 " \
      "ckd_phase_ps=15.190 ckdb_phase_ps=16.813 code_low=-4 code_high=1\nsymbols simulated: 57212\n" \
      "VERDICT model_bench job=rest checks=2 failed=0\n"
TRIM_STEP = {"trip_step_min_mv": -1.62, "trip_step_min_code": 31, "pi_spacing_error_ps": -29.93}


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


def test_a_lane_that_does_not_train_still_prints_its_tables(tmp_path, monkeypatch, capsys):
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

    monkeypatch.setattr(model_bench.tables, "write_tables",
                        lambda corner, folder: {"pulse_peak_mv": 100.0, **TRIM_STEP})
    monkeypatch.setattr(model_bench, "Model", Untrained)
    figures = model_bench.bench_model(Corner())
    printed = capsys.readouterr()
    assert "train_reached = 0" in printed.out
    assert "trip_step_min_mv = -1.62" in printed.out and "trip_step_min_code = 31" in printed.out
    assert "pi_spacing_error_ps = -29.93" in printed.out and "vref_code = " in printed.out
    assert '"pulse_peak_mv": 100.0' in (tmp_path / "figures.json").read_text()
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

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder: TRIM_STEP)
    monkeypatch.setattr(model_bench, "Model", Trained)
    with pytest.raises(BenchError, match="0 REST lines"):
        model_bench.bench_model(Corner())


def test_a_rest_run_without_the_random_jitter_fails(tmp_path, monkeypatch):
    class Clean:
        def __init__(self, folder, table_folder):
            pass

        def run(self, job, name, **settings):
            return LOG.replace("rj_ps=1.000", "rj_ps=0.000")

    class Corner:
        name = "tt"
        folder = tmp_path
        seed = None

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder: TRIM_STEP)
    monkeypatch.setattr(model_bench, "Model", Clean)
    with pytest.raises(BenchError, match="0.0 ps rms of random jitter"):
        model_bench.bench_model(Corner())


def test_a_trial_run_on_another_seed_is_refused():
    model = object.__new__(model_bench.Model)
    model.runs = 0
    asked = {}

    def run(job, name, **settings):
        asked.update(settings)
        return ("JITTER rj_ps=1.000 rj_seed=1 q_ps=6.000 prbs31_seed=2aaa5555\n"
                "TRIAL words=2500 symbols=40000 errors=0 first_error_word=-1 first_error_uipp=0.0000 "
                "first_error_hz=0 peak_error_ps=20.000 rest_peak_ps=14.000\n"
                "VERDICT model_bench job=trial checks=3 failed=0\n")

    model.run = run
    assert model.trial(2e6, 1.0, 2500, 2e6, 1.0, 0x2AAA5555).prbs31_seed == 0x2AAA5555
    assert asked["prbs_seed"] == "2aaa5555" and asked["rj_seed"] == 0x2AAA5555
    with pytest.raises(BenchError, match="used PRBS31 seed 2aaa5555, not 1d872b41"):
        model.trial(2e6, 1.0, 2500, 2e6, 1.0, 0x1D872B41)


def test_the_assumptions_are_printed_with_the_seeds_and_symbols():
    search = model_bench.jtol.Search(lambda *arguments: None)
    search.trials, search.runs, search.symbols = 3, 9, 360000
    note = model_bench.assumptions(search)
    assert "estimates" in note and "1 ps rms" in note and "Q 6.0" in note
    assert f"on {len(model_bench.jtol.SEEDS)} PRBS31 seeds" in note and "2aaa5555" in note
    assert "3 trials, 9 runs and 360000 symbols" in note
