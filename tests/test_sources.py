import importlib.util
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"

spec = importlib.util.spec_from_file_location("sources", BENCH / "parts" / "sources.py")
sources = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sources)

PS = 1e-12

BIT_MAP = {
    (0, 0, 0): (-1, -1),
    (0, 0, 1): (-1, 0),
    (0, 1, 0): (-1, 1),
    (0, 1, 1): (0, -1),
    (1, 0, 0): (0, 1),
    (1, 0, 1): (1, -1),
    (1, 1, 0): (1, 0),
    (1, 1, 1): (1, 1),
}


def pwl_points(text):
    """Corners of the first pwl(...) in SPICE text, times in seconds."""
    body = re.search(r"pwl\((.*?)\)", text, re.S).group(1).replace("+", " ")
    words = body.split()
    times = [float(word.rstrip("p")) * PS for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    return np.array(times), np.array(values)


# PRBS7

def test_prbs7_first_bits_from_all_ones():
    history = [1] * 7
    for _ in range(30):
        history.append(history[-6] ^ history[-7])
    assert sources.prbs7(30) == history[7:]
    assert sources.prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period():
    bits = sources.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_prbs7_seed():
    assert sources.prbs7(7, state=0b0000001)[:2] == [0, 0]
    with pytest.raises(ValueError):
        sources.prbs7(5, state=0)
    with pytest.raises(ValueError):
        sources.prbs7(5, state=0x80)


# bit map

def test_bit_map_both_ways():
    for bits, pair in BIT_MAP.items():
        assert sources.bits_to_symbols(bits) == list(pair)
        assert sources.symbols_to_bits(pair) == list(bits)


def test_bit_map_order_in_time():
    assert sources.bits_to_symbols([0, 0, 1, 1, 0, 0]) == [-1, 0, 0, 1]


def test_zero_pair_never_sent():
    for bits in itertools.product((0, 1), repeat=3):
        assert tuple(sources.bits_to_symbols(bits)) != (0, 0)
    bits = sources.prbs7(3 * 127)
    symbols = sources.bits_to_symbols(bits)
    assert all(tuple(symbols[index:index + 2]) != (0, 0) for index in range(0, len(symbols), 2))
    assert sources.symbols_to_bits(symbols) == bits
    with pytest.raises(ValueError, match="carries no bits"):
        sources.symbols_to_bits([1, 1, 0, 0])


def test_bit_map_rejects_bad_input():
    with pytest.raises(ValueError, match="3-bit"):
        sources.bits_to_symbols([1, 0])
    with pytest.raises(ValueError, match="0 or 1"):
        sources.bits_to_symbols([1, 2, 0])
    with pytest.raises(ValueError, match="pairs"):
        sources.symbols_to_bits([1])


# driver

def test_driver_level_at_known_instants():
    t0 = 100 * PS
    text = sources.driver_spice([1, 0, -1, -1, 1], t0=t0)
    times, levels = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    checks = [
        (0.0, 1),
        (t0 + 100 * PS, 1),
        (t0 + 125 * PS, 1),
        (t0 + 137.5 * PS, 0.5),
        (t0 + 150 * PS, 0),
        (t0 + 250 * PS, 0),
        (t0 + 275 * PS, -1),
        (t0 + 400 * PS, -1),
        (t0 + 500 * PS, -1),
        (t0 + 512.5 * PS, 0),
        (t0 + 525 * PS, 1),
        (t0 + 2000 * PS, 1),
    ]
    for time, level in checks:
        assert np.interp(time, times, levels) == pytest.approx(level), time


def test_driver_open_circuit_levels():
    text = sources.driver_spice([1, 0, -1], near="pad", name="dq")
    source = next(line for line in text.splitlines() if line.startswith("bdq "))
    expression = source.split("v =", 1)[1]
    for symbol, volts in ((1, 0.70), (0, 0.35), (-1, 0.0)):
        value = eval(expression.replace("{vddq}", "0.70").replace("v(dq_level)", str(symbol)))
        assert value == pytest.approx(volts)
    assert "rdq dq_open pad 40" in text


def test_pulse_spice():
    times, levels = pwl_points(sources.pulse_spice(3, 8, t0=50 * PS))
    sample = [np.interp(50 * PS + (k + 0.5) * sources.UI, times, levels) for k in range(8)]
    assert sample == [0, 0, 0, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        sources.pulse_spice(8, 8)


def test_driver_rejects_bad_symbols():
    with pytest.raises(ValueError):
        sources.driver_spice([1, 2])
    with pytest.raises(ValueError):
        sources.driver_spice([])


# clocks and reference

def test_wck_phases():
    for offset, expected in ((0.0, (0, 62.5, 125, 187.5)), (-10 * PS, (240, 52.5, 115, 177.5))):
        text = sources.wck_spice(offset)
        for phase, delay in zip((0, 90, 180, 270), expected):
            line = next(line for line in text.splitlines() if line.startswith(f"vwck{phase} "))
            words = re.search(r"pulse\((.*)\)", line).group(1).split()
            assert words[:2] == ["0", "{vdd}"]
            start, rise, fall, width, period = (float(word.rstrip("p")) for word in words[2:])
            assert start == pytest.approx(delay)
            assert (rise, fall, period) == (20, 20, 250)
            assert width + rise == pytest.approx(125)
            assert f"rwck{phase} wck{phase}_source wck{phase} 100" in text


def test_iref_direction():
    assert sources.iref_spice("bias").split() == ["iiref", "0", "bias", "dc", "50u"]


# a short ngspice run of all the sources

def test_sources_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    deck = "\n".join([
        "sources",
        ".param vddq=0.7 vdd=0.7",
        sources.driver_spice([1, 0, -1], near="pad", t0=100 * PS),
        "rload pad 0 1g",
        sources.wck_spice(),
        *(f"rw{phase} wck{phase} 0 1g" for phase in (0, 90, 180, 270)),
        sources.iref_spice("bias"),
        "rbias bias 0 1k",
        ".control",
        "tran 1p 800p 0 1p",
        "wrdata sources.txt v(pad) v(wck0) v(wck90) v(bias)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "sources.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "sources.txt")
    time = data[:, 0]

    def at(column, instant):
        return np.interp(instant * PS, time, data[:, column])

    assert at(1, 200) == pytest.approx(0.70, abs=1e-3)
    assert at(1, 237.5) == pytest.approx(0.525, abs=1e-3)
    assert at(1, 300) == pytest.approx(0.35, abs=1e-3)
    assert at(1, 500) == pytest.approx(0.0, abs=1e-3)
    assert at(3, 10) == pytest.approx(0.35, abs=1e-3)
    assert at(3, 50) == pytest.approx(0.7, abs=1e-3)
    assert at(3, 200) == pytest.approx(0.0, abs=1e-3)
    assert at(5, 72.5) == pytest.approx(0.35, abs=1e-3)
    assert at(5, 100) == pytest.approx(0.7, abs=1e-3)
    assert at(7, 400) == pytest.approx(0.05, abs=1e-4)
