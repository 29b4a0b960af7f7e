import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH / "characterise" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load("channel_check")

VOLTS = 0.35
START = 50e-12
WIDTH = 125e-12
EDGE = 25e-12
TAU = 20e-12


def ramp_through_rc(t, tau):
    t = np.maximum(t, 0.0)
    return t - tau * (1.0 - np.exp(-t / tau))


def rc_pulse(t, tau=TAU):
    """Closed-form far end for the trapezoid through S21 = 1 / (1 + j w tau), port divider included."""
    response = (ramp_through_rc(t - START, tau) - ramp_through_rc(t - START - EDGE, tau)
                - ramp_through_rc(t - START - WIDTH, tau) + ramp_through_rc(t - START - WIDTH - EDGE, tau))
    return 0.5 * VOLTS / EDGE * response


def rc_grid(tau=TAU, spacing=10e6, stop=400e9):
    frequency = np.arange(1, int(round(stop / spacing)) + 1) * spacing
    return frequency, 1.0 / (1.0 + 2j * np.pi * frequency * tau)


@pytest.fixture(scope="module")
def rc_case():
    frequency, s21 = rc_grid()
    times = np.arange(0, 1500e-12, 1e-12)
    return frequency, s21, times, rc_pulse(times)


# comparison on a known answer

def test_rc_prediction_matches_closed_form(rc_case):
    frequency, s21, times, expected = rc_case
    predicted = check.predicted_pulse(frequency, s21, 1.0, times, VOLTS, START, WIDTH, EDGE)
    assert check.pulse_error_pct(expected, predicted) < 0.1
    assert np.max(expected) == pytest.approx(0.5 * VOLTS * (1 - np.exp(-(WIDTH - EDGE) / TAU)), rel=0.05)


@pytest.mark.parametrize("mistake", ["double", "conjugate", "shifted_edge", "negated"])
def test_rc_prediction_catches_mistakes(rc_case, mistake):
    frequency, s21, times, expected = rc_case
    start = START
    if mistake == "double":
        s21 = 2 * s21
    elif mistake == "conjugate":
        s21 = np.conj(s21)
    elif mistake == "negated":
        s21 = -s21
    else:
        start = START + EDGE
    predicted = check.predicted_pulse(frequency, s21, 1.0, times, VOLTS, start, WIDTH, EDGE)
    assert check.pulse_error_pct(expected, predicted) > 10 * check.PULSE_ERROR_LIMIT_PCT


def test_trapezoid_spectrum_matches_numeric_transform():
    step = 0.05e-12
    times = np.arange(0, 400e-12, step)
    wave = check.trapezoid(times, VOLTS, START, WIDTH, EDGE)
    for frequency in (0.0, 1e9, 4e9, 13e9, 31e9):
        numeric = np.sum(wave * np.exp(-2j * np.pi * frequency * times)) * step
        analytic = check.trapezoid_spectrum(frequency, VOLTS, START, WIDTH, EDGE)
        assert abs(numeric - analytic) < 1e-3 * VOLTS * WIDTH


def test_trapezoid_corners():
    times = np.array([0, START, START + EDGE / 2, START + EDGE, START + WIDTH, START + WIDTH + EDGE / 2,
                      START + WIDTH + EDGE, 1e-9])
    expected = VOLTS * np.array([0, 0, 0.5, 1, 1, 0.5, 0, 0])
    assert np.allclose(check.trapezoid(times, VOLTS, START, WIDTH, EDGE), expected)


def test_pulse_error_metric():
    simulated = np.array([0.0, 1.0, 2.0, 1.0])
    predicted = np.array([0.0, 1.1, 2.0, 0.95])
    assert check.pulse_error_pct(simulated, predicted) == pytest.approx(5.0)
    with pytest.raises(check.CheckError, match="zero everywhere"):
        check.pulse_error_pct(np.zeros(4), predicted)


def test_prediction_rejects_uneven_grid():
    frequency = np.array([10e6, 20e6, 35e6])
    with pytest.raises(check.CheckError, match="uniform grid"):
        check.predicted_pulse(frequency, np.ones(3), 1.0, [0.0], VOLTS, START, WIDTH, EDGE)
    with pytest.raises(check.CheckError, match="every frequency"):
        check.predicted_pulse(frequency[:2], np.ones(3), 1.0, [0.0], VOLTS, START, WIDTH, EDGE)


# data files

def test_missing_file(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.read_columns(tmp_path / "none.txt", 2)
    with pytest.raises(check.CheckError, match="missing"):
        check.read_value(tmp_path / "none.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("1.0 2.0\n3.0 abc\n", "not numeric"),
    ("1.0 2.0\n", "wrong shape"),
    ("1.0\n2.0\n", "wrong shape"),
    ("1.0 2.0\n3.0\n", "wrong shape"),
    ("1.0 nan\n2.0 1.0\n", "not finite"),
])
def test_garbled_columns(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.read_columns(path, 2)


def test_read_value(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 1.00000000e+00  9.23211854e-01 \n")
    assert check.read_value(path) == pytest.approx(0.923211854)
    path.write_text("")
    with pytest.raises(check.CheckError, match="empty"):
        check.read_value(path)
    path.write_text("1.0 x\n")
    with pytest.raises(check.CheckError, match="not numeric"):
        check.read_value(path)


# start-up file and command line

def test_writes_own_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    environment = check.spice_environment(tmp_path)
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_uses_given_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "elsewhere"))
    with pytest.raises(check.CheckError, match="no .spiceinit"):
        check.spice_environment(tmp_path)
    (tmp_path / "elsewhere").mkdir()
    (tmp_path / "elsewhere" / ".spiceinit").write_text("set num_threads=1\n")
    assert check.spice_environment(tmp_path)["SPICE_USERINIT_DIR"] == str(tmp_path / "elsewhere")
    assert not (tmp_path / ".spiceinit").exists()


def test_usage(capsys):
    assert check.main(["channel_check.py"]) == 2
    assert "usage" in capsys.readouterr().err


def test_failed_simulation_is_reported(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    environment = check.spice_environment(tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nq1 a b c nosuchmodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(check.CheckError, match="ngspice failed on broken.sp"):
        check.run_ngspice(deck, tmp_path, environment)


# the channel itself, a few seconds of simulation

def test_channel_passes(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert check.check(tmp_path / "run", tmp_path / "loss.png") == []
    output = capsys.readouterr().out
    for name in ("s21_4ghz_db", "pulse_peak_mv", "pulse_error_pct", "tran_cpu_s"):
        assert f"{name} = " in output
    assert (tmp_path / "loss.png").stat().st_size > 0
