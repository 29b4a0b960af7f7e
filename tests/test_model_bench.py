"""Known answers for the model bench's own reading of its runs."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import model as model_bench  # noqa: E402
from lib.common import VERILATOR, BenchError, compile_run  # noqa: E402
from lib.lane_constants import UI  # noqa: E402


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
                        lambda corner, folder, pi_every: {"pulse_peak_mv": 100.0, **TRIM_STEP})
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

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder, pi_every: TRIM_STEP)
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

    monkeypatch.setattr(model_bench.tables, "write_tables", lambda corner, folder, pi_every: TRIM_STEP)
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


# the model's eye

EYE_LOG = (f"{TRAINED}\nEYE symbols=88 first_symbol=24560\nsymbols simulated: 24580\n"
           "VERDICT model_bench job=eye checks=4 failed=0\n")
TABLES = ROOT / "tests" / "cases" / "model_tt"
PULSES = [0] * 24 + [1] + [0] * 31 + [-1] + [0] * 31


def waveform_text(count, garble=None):
    lines = ["# t_ps v_mv"] + [f"{t} {0.5 * t:.6f}" for t in range((count + 5) * 125 + 1)]
    if garble is not None:
        lines[garble] = "17 1.0x"
    return "\n".join(lines) + "\n"


def test_an_eye_log_and_waveform_are_read():
    assert model_bench.parse_eye(EYE_LOG, 88) == 24560
    times, signal = model_bench.parse_waveform(waveform_text(2), 2)
    assert times.size == 876 and times[-1] == pytest.approx(875e-12) and signal[2] == pytest.approx(1e-3)


@pytest.mark.parametrize("log, count, message", [
    (EYE_LOG.replace("EYE symbols=88 first_symbol=24560\n", ""), 88, "0 EYE lines"),
    (EYE_LOG, 87, "read 88 symbols, 87 were sent"),
    (EYE_LOG.replace("first_symbol=24560", "first_symbol=x"), 88, "0 EYE lines"),
])
def test_a_bad_eye_line_is_refused(log, count, message):
    with pytest.raises(BenchError, match=message):
        model_bench.parse_eye(log, count)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (waveform_text(2, garble=18), "line 19 cannot be read"),
    (waveform_text(2).replace("# t_ps v_mv\n", ""), "lacks its header"),
    (waveform_text(1), "holds 751 points, 876 wanted"),
    (waveform_text(2).replace("\n3 1.5", "\n3.5 1.5"), "not on a 1 ps grid"),
])
def test_a_bad_waveform_is_refused(text, message):
    with pytest.raises(BenchError, match=message):
        model_bench.parse_waveform(text, 2)


def load(name):
    return np.loadtxt(TABLES / name, comments="#", ndmin=2)


@pytest.fixture(scope="module")
def ctle_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctle_alone")
    sources = [ROOT / "model" / "table_file.sv", ROOT / "model" / "ctle_model.sv", ROOT / "tb" / "ctle_model_tb.sv"]
    compile_run([*VERILATOR, "--top-module", "ctle_model_tb", "-Mdir", "obj", "-o", "ctle_model_tb",
                 *map(str, sources)], folder, "build.log")
    return folder / "obj" / "ctle_model_tb"


def ctle_alone(image, folder, symbols, vref_code, points):
    """The model's CTLE on its own, driven by the pad that the model's equations give for these symbols: the pad's
    pulses summed on the middle level, the pulse table's last row dropped as the model drops it."""
    pulse, vref = load("pulse.txt"), load("vref.txt")
    corner = {line.split()[0]: float(line.split()[1]) for line in (TABLES / "corner.txt").read_text().splitlines()
              if line.strip() and not line.startswith("#")}
    times = np.arange(points, dtype=float)
    pad = corner["pad_mid_mv"] + sum(
        symbol * np.interp(times - k * corner["ui_ps"], pulse[:-1, 0], pulse[:-1, 1], left=0, right=0)
        for k, symbol in enumerate(symbols) if symbol)
    drive, out = folder / "alone_drive.txt", folder / "alone_out.txt"
    np.savetxt(drive, np.column_stack([times, pad, np.full(points, vref[int(vref_code), 1])]), fmt="%.6f",
               header="t_ps pad_mv vref_mv")
    compile_run([str(image), f"+tables={TABLES}", f"+drive={drive}", f"+out={out}"], folder, "alone.log")
    return np.loadtxt(out, ndmin=2)[:, 1]


@pytest.fixture(scope="session")
def eye_model(tmp_path_factory):
    return model_bench.Model(tmp_path_factory.mktemp("model_eye"), TABLES)


def test_the_eye_of_two_isolated_pulses_is_the_ctles_own(eye_model, ctle_image, tmp_path):
    times, signal, trained, loop = eye_model.eye(PULSES, "pulses")
    assert trained["reached"] == 1
    picoseconds, millivolts = times * 1e12, signal * 1e3
    alone = ctle_alone(ctle_image, tmp_path, PULSES, trained["vref_code"], picoseconds.size)

    # The lane's CTLE starts from the tails of the symbols before the middle level, each below 1e-4 of the pulse's
    # peak, where the CTLE alone starts from its operating point. On the tt tables that is 0.024 mV at the start.
    assert np.max(np.abs(millivolts - alone)) < 0.1

    plus, minus, span = 24 * 125, 56 * 125, 31 * 125
    assert plus <= np.argmax(millivolts) < plus + span
    assert minus <= np.argmin(millivolts) < minus + span


def test_the_eye_run_prints_its_loops_phase_over_the_pattern(eye_model):
    loop = eye_model.eye(PULSES, "pulses_loop")[3]
    log = (eye_model.folder / "pulses_loop.log").read_text()

    # one decision a symbol, shared by the two data clocks, give or take a cycle's four at each end
    assert abs(loop["decisions"] - len(PULSES)) <= 8

    # each clock decides the symbol whose pulse peak lies within half a UI of its instant
    peak = float(re.search(r"CTLE pulse peak at ([0-9.]+) ps", log)[1]) * 1e-12
    for clock in ("ckd", "ckdb"):
        assert peak - UI / 2 <= loop[clock] <= peak + UI / 2
    assert loop["code_low"] <= 0 <= loop["code_high"]


def test_a_symbol_file_the_model_cannot_read_stops_it(eye_model, tmp_path):
    with pytest.raises(BenchError, match="failed"):
        eye_model.run("eye", "garbled", symbols=ROOT / "tests" / "cases" / "model_eye_garbled.txt",
                      eye=tmp_path / "garbled_ctle.txt")
    log = (eye_model.folder / "garbled.log").read_text()
    assert "FAIL lane_model: " in log and "line 4: '2' is not a symbol (-1, 0 or +1)" in log
    assert not (tmp_path / "garbled_ctle.txt").exists()
